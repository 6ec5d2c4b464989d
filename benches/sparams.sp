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

.include benches/states.sp
.end
