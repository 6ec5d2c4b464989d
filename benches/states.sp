* ---------------------------------------------------------------------------
* states.sp  S-parameters of every state, one wrdata record a state
* ---------------------------------------------------------------------------
* Included by the sparams and core decks, whose control sources are vb0 to vb5.

* drawn wiring values of the core, 1 high-end, 0 typical, -1 low-end: the
* default of spice/wiring.spice unless a row's at key sets it; printed below
vwiring  wiring 0 {wiring}

.control
op
let vhigh = v(vdd)
set high = "$&vhigh"
let wiring_values = v(wiring)
echo "wiring_values = $&wiring_values"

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
