fenstep settle: gain 20 ns after a control edge against the settled gain
* ---------------------------------------------------------------------------
* settle.sp  four edges and four static runs at 27 GHz
* ---------------------------------------------------------------------------
.include spice/atten_core.spice
.include spice/fenstep.spice

* Slowest gate or inner-node time constant of the switch stacks, 1 ns (the
* bound that the stacks are sized to). The step is held to a tenth of it
* while the tone is off, so the settling is still resolved.
.param tau=1n
.csparam maxstep={tau/10}

* Tone on 1 ns before the window at 20.5 ns, raised over 0.2 ns. The gates and
* inner nodes settle without the tone, and a -20 dBm tone moves none of them.
.param tone_on=19.5n tone_ramp=0.2n

* supply and reference
vsup     vdd 0                     {vdd}
iref     vdd iref                  0.5m

* control pins through 50 ohm, edge at 0.5 ns, 50 ps
vb0      s0 0 pulse(0 0 0.5n 50p 50p 1u 2u)
vb1      s1 0 pulse(0 0 0.5n 50p 50p 1u 2u)
vb2      s2 0 pulse(0 0 0.5n 50p 50p 1u 2u)
vb3      s3 0 pulse(0 0 0.5n 50p 50p 1u 2u)
vb4      s4 0 pulse(0 0 0.5n 50p 50p 1u 2u)
vb5      s5 0 pulse(0 0 0.5n 50p 50p 1u 2u)
rb0      s0 b0 50
rb1      s1 b1 50
rb2      s2 b2 50
rb3      s3 b3 50
rb4      s4 b4 50
rb5      s5 b5 50

* 27 GHz tone, -20 dBm available, 50 ohm a side, raised-cosine onset
vonset   onset 0 pwl(0 0 {tone_on} 0 {tone_on+tone_ramp} 1)
bsp      sp 0 v = 44.7m*0.5*(1-cos(3.14159265358979*v(onset)))*sin(2*3.14159265358979*27g*time)
bsn      sn 0 v = -44.7m*0.5*(1-cos(3.14159265358979*v(onset)))*sin(2*3.14159265358979*27g*time)
rsp      sp inp 50
rsn      sn inn 50

* 100 ohm differential load
rlp      outp 0 50
rln      outn 0 50

xdut     inp inn outp outn b0 b1 b2 b3 b4 b5 iref vdd 0 fenstep

.control
save v(sp) v(sn) v(outp) v(outn) v(vdd)
op
let vhigh = v(vdd)
set h = "$&vhigh"
destroy

* The step is left to the truncation error, held tight by trtol. With a 1 ps
* cap and the default trtol the gear integration damps the line, and code 31
* read 0.2 dB low.
option trtol=0.3

* Static runs share the edge runs' timing, so the tone onset is the same in both.

* edge 31 to 32
alter @vb0[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb1[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb2[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb3[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb4[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb5[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
tran 0.5p 20.7n 0 $&maxstep
wrdata settle_edge_31_32.txt v(sp) v(sn) v(outp) v(outn)
destroy

* edge 32 to 31
alter @vb0[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb1[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb2[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb3[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb4[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb5[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
tran 0.5p 20.7n 0 $&maxstep
wrdata settle_edge_32_31.txt v(sp) v(sn) v(outp) v(outn)
destroy

* edge 0 to 63
alter @vb0[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb1[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb2[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb3[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb4[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
alter @vb5[pulse] = [ 0 $h 0.5n 50p 50p 1u 2u ]
tran 0.5p 20.7n 0 $&maxstep
wrdata settle_edge_0_63.txt v(sp) v(sn) v(outp) v(outn)
destroy

* edge 63 to 0
alter @vb0[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb1[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb2[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb3[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb4[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
alter @vb5[pulse] = [ $h 0 0.5n 50p 50p 1u 2u ]
tran 0.5p 20.7n 0 $&maxstep
wrdata settle_edge_63_0.txt v(sp) v(sn) v(outp) v(outn)
destroy

* static code 32
alter @vb0[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb1[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb2[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb3[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb4[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb5[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
tran 0.5p 20.7n 0 $&maxstep
wrdata settle_static_32.txt v(sp) v(sn) v(outp) v(outn)
destroy

* static code 31
alter @vb0[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb1[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb2[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb3[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb4[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb5[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
tran 0.5p 20.7n 0 $&maxstep
wrdata settle_static_31.txt v(sp) v(sn) v(outp) v(outn)
destroy

* static code 63
alter @vb0[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb1[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb2[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb3[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb4[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
alter @vb5[pulse] = [ $h $h 0.5n 50p 50p 1u 2u ]
tran 0.5p 20.7n 0 $&maxstep
wrdata settle_static_63.txt v(sp) v(sn) v(outp) v(outn)
destroy

* static code 0
alter @vb0[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb1[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb2[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb3[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb4[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
alter @vb5[pulse] = [ 0 0 0.5n 50p 50p 1u 2u ]
tran 0.5p 20.7n 0 $&maxstep
wrdata settle_static_0.txt v(sp) v(sn) v(outp) v(outn)
destroy
echo "edges_run = 4"
.endc
.end
