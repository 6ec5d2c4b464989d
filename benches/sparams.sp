fenstep sparams: whole chain, 64 states, 24 to 30 GHz
* ---------------------------------------------------------------------------
* sparams.sp  chain S-parameters over every state
* ---------------------------------------------------------------------------
.include spice/atten_core.spice
.include spice/fenstep.spice

* supply and reference
vsup     vdd 0                     {vdd}
iref     vdd iref                  0.5m

* control pins through 50 ohm
vb0      s0 0 dc 0
vb1      s1 0 dc 0
vb2      s2 0 dc 0
vb3      s3 0 dc 0
vb4      s4 0 dc 0
vb5      s5 0 dc 0
rb0      s0 b0 50
rb1      s1 b1 50
rb2      s2 b2 50
rb3      s3 b3 50
rb4      s4 b4 50
rb5      s5 b5 50

* ports: 1 inp, 2 inn, 3 outp, 4 outn
vp1      inp 0  dc 0 ac 1 portnum 1 z0 50
vp2      inn 0  dc 0 ac 1 portnum 2 z0 50
vp3      outp 0 dc 0 ac 1 portnum 3 z0 50
vp4      outn 0 dc 0 ac 1 portnum 4 z0 50

xdut     inp inn outp outn b0 b1 b2 b3 b4 b5 iref vdd 0 fenstep

.control
op
let vhigh = v(vdd)
set high = "$&vhigh"

* every state, b5 slowest
foreach k5 0 1
 foreach k4 0 1
  foreach k3 0 1
   foreach k2 0 1
    foreach k1 0 1
     foreach k0 0 1
      if $k0 = 1
       alter vb0 dc = $high
      else
       alter vb0 dc = 0
      end
      if $k1 = 1
       alter vb1 dc = $high
      else
       alter vb1 dc = 0
      end
      if $k2 = 1
       alter vb2 dc = $high
      else
       alter vb2 dc = 0
      end
      if $k3 = 1
       alter vb3 dc = $high
      else
       alter vb3 dc = 0
      end
      if $k4 = 1
       alter vb4 dc = $high
      else
       alter vb4 dc = 0
      end
      if $k5 = 1
       alter vb5 dc = $high
      else
       alter vb5 dc = 0
      end
      sp lin 25 24g 30g
      wrdata sp_$k5$k4$k3$k2$k1$k0 S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
      destroy
     end
    end
   end
  end
 end
end
echo "states_written = 64"
.endc
.end
