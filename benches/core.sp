fenstep core: attenuator core alone, 64 states, 24 to 30 GHz
* ---------------------------------------------------------------------------
* core.sp  attenuator core S-parameters between 100 ohm ports
* ---------------------------------------------------------------------------
.include spice/atten_core.spice

* supply, bias and drive rail
vsup     vdd 0                     {vdd}
iref     vdd iref                  0.5m
xbias    iref vb ib vdd 0          da_bias
xrail    ib vdrv vdrv vdd 0        ronbias

* control pins through 50 ohm, b5 drives both halves of the 16 dB bit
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

xdrv0    b4 ctl0 ctlb0 vdrv 0      swdrv
xdrv1    b3 ctl1 ctlb1 vdrv 0      swdrv
xdrv2    b0 ctl2 ctlb2 vdrv 0      swdrv
xdrv3    b2 ctl3 ctlb3 vdrv 0      swdrv
xdrv4    b1 ctl4 ctlb4 vdrv 0      swdrv
xdrv5    b5 ctl5 ctlb5 vdrv 0      swdrv
xdrv6    b5 ctl6 ctlb6 vdrv 0      swdrv

* ports: 1 inp, 2 inn, 3 outp, 4 outn
vp1      inp 0  dc 0 ac 1 portnum 1 z0 50
vp2      inn 0  dc 0 ac 1 portnum 2 z0 50
vp3      outp 0 dc 0 ac 1 portnum 3 z0 50
vp4      outn 0 dc 0 ac 1 portnum 4 z0 50

xdut     inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+        ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 0 atten_core

.include benches/states.sp
.end
