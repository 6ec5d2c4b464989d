fenstep compress: attenuator input P1dB by transient, codes 0 and 63
* ---------------------------------------------------------------------------
* compress.sp  stepped-power 27 GHz transient
* ---------------------------------------------------------------------------
.include spice/atten_core.spice
.include spice/fenstep.spice

* Slowest gate or inner-node time constant of the switch stacks: the on
* gate at slow_hot, 0.80 ns by the taus bench. Each large plateau lasts five of it.
.param tau=0.85n

* Plateaus, each a whole number of periods. Three short ones from -10 dBm
* give the small-signal gain, and six large ones 1.5 dB apart follow from
* the level of vlarge, around the P1dB of the code over the corners.
.param freq=27g t0={8/27g} psmall=-10 nsmall=3 tsmall={10/27g}
.param nlarge=6 pstep=1.5 tlarge={ceil(5*tau*freq-1e-6)/freq}
.param tsplit={t0+nsmall*tsmall} tstop={tsplit+nlarge*tlarge}
.param vunit={sqrt(800*1e-3)/2}
.csparam tstop={tstop}

* supply and reference
vsup     vdd 0                     {vdd}
iref     vdd iref                  0.5m

* control pins through 50 ohm, all bits follow vb0 to vb5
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

* First large plateau in dBm, 13 in code 0 and 14 in code 63
vlarge   plarge 0 dc 12.5

* Stepped tone. Each plateau starts at a zero crossing, so the EMF has no jump.
bsp      sp 0 v = vunit*pow(10, (time < tsplit ? psmall + floor(max(0, time - t0)/tsmall) : v(plarge) + pstep*min(nlarge-1, floor((time - tsplit)/tlarge)))/20)*sin(2*3.14159265358979*freq*time)
bsn      sn 0 v = -vunit*pow(10, (time < tsplit ? psmall + floor(max(0, time - t0)/tsmall) : v(plarge) + pstep*min(nlarge-1, floor((time - tsplit)/tlarge)))/20)*sin(2*3.14159265358979*freq*time)
rsp      sp inp 50
rsn      sn inn 50

* 100 ohm differential load
rlp      outp 0 50
rln      outn 0 50

xdut     inp inn outp outn b0 b1 b2 b3 b4 b5 iref vdd 0 fenstep

.control
save v(sp) v(sn) v(xdut.aoutp) v(xdut.aoutn) v(vdd)

* reference state
tran 0.5p $&tstop 0 1p
wrdata compress_code0.txt v(sp) v(sn) v(xdut.aoutp) v(xdut.aoutn)
destroy

* maximum state
op
let vhigh = v(vdd)
set high = "$&vhigh"
alter vb0 dc = $high
alter vb1 dc = $high
alter vb2 dc = $high
alter vb3 dc = $high
alter vb4 dc = $high
alter vb5 dc = $high
alter vlarge dc = 14
tran 0.5p $&tstop 0 1p
wrdata compress_code63.txt v(sp) v(sn) v(xdut.aoutp) v(xdut.aoutn)
echo "codes_run = 2"
.endc
.end
