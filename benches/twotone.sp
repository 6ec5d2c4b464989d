fenstep twotone: attenuator IM3 by transient, code 0
* ---------------------------------------------------------------------------
* twotone.sp  two 27 GHz tones at three levels
* ---------------------------------------------------------------------------
.include spice/atten_core.spice
.include spice/fenstep.spice

* Tones 1 GHz apart, so a 2 ns window holds whole periods of both tones and
* both IM3 products. Levels are per tone, available from 100 ohm.
.param flow=26.5e9 fhigh=27.5e9 tp=2.5e-9 tr=0.1e-9 span=2e-9 pmin=-4 pstep=4 nstep=3
.param vunit={sqrt(800*1e-3)/2}

* level index, smoothstep ramp at its start, envelope per side
.func level(t) {min(nstep-1, floor(t/tp))}
.func rise(t) {min(1, (t - tp*level(t))/tr)}
.func ease(t) {rise(t)*rise(t)*(3 - 2*rise(t))}
.func envelope(t) {vunit*pow(10, (pmin + pstep*max(0, level(t) - 1 + ease(t)))/20)*min(1, level(t) + ease(t))}

* supply and reference
vsup     vdd 0                     {vdd}
iref     vdd iref                  0.5m

* control pins through 50 ohm, reference state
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

* two-tone EMF behind 50 ohm a side
bsp      sp 0 v = envelope(time)*(sin(6.283185307179586*flow*time) + sin(6.283185307179586*fhigh*time))
bsn      sn 0 v = -envelope(time)*(sin(6.283185307179586*flow*time) + sin(6.283185307179586*fhigh*time))
rsp      sp inp 50
rsn      sn inn 50

* 100 ohm differential load
rlp      outp 0 50
rln      outn 0 50

xdut     inp inn outp outn b0 b1 b2 b3 b4 b5 iref vdd 0 fenstep

.control
set num_threads=1
save v(sp) v(sn) v(xdut.aoutp) v(xdut.aoutn)
tran 0.5p 7.51n 0 1p
wrdata twotone_code0.txt v(sp) v(sn) v(xdut.aoutp) v(xdut.aoutn)
.endc
.end
