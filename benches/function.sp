fenstep function: whole chain stepped through eight codes at 27 GHz
* ---------------------------------------------------------------------------
* function.sp  chain transient, codes 0 1 2 4 8 16 32 63
* ---------------------------------------------------------------------------
.include spice/atten_core.spice
.include spice/fenstep.spice

* supply and reference
vsup     vdd 0                     {vdd}
iref     vdd iref                  0.5m

* control pins, 4.5 ns a code, 50 ps edges, through 50 ohm
vb0      s0 0 pwl(0 0 4.500n 0 4.550n {vdd} 9.000n {vdd} 9.050n 0 31.500n 0 31.550n {vdd})
vb1      s1 0 pwl(0 0 9.000n 0 9.050n {vdd} 13.500n {vdd} 13.550n 0 31.500n 0 31.550n {vdd})
vb2      s2 0 pwl(0 0 13.500n 0 13.550n {vdd} 18.000n {vdd} 18.050n 0 31.500n 0 31.550n {vdd})
vb3      s3 0 pwl(0 0 18.000n 0 18.050n {vdd} 22.500n {vdd} 22.550n 0 31.500n 0 31.550n {vdd})
vb4      s4 0 pwl(0 0 22.500n 0 22.550n {vdd} 27.000n {vdd} 27.050n 0 31.500n 0 31.550n {vdd})
vb5      s5 0 pwl(0 0 27.000n 0 27.050n {vdd})
rb0      s0 b0 50
rb1      s1 b1 50
rb2      s2 b2 50
rb3      s3 b3 50
rb4      s4 b4 50
rb5      s5 b5 50

* 27 GHz tone, -20 dBm available, 50 ohm a side
vsp      sp 0 dc 0 sin(0 44.7m 27g 0 0 0)
vsn      sn 0 dc 0 sin(0 44.7m 27g 0 0 180)
rsp      sp inp 50
rsn      sn inn 50

* 100 ohm differential load
rlp      outp 0 50
rln      outn 0 50

xdut     inp inn outp outn b0 b1 b2 b3 b4 b5 iref vdd 0 fenstep

.control
save v(sp) v(sn) v(outp) v(outn) v(vdd)
tran 0.5p 36n 0 1p
wrdata function.txt v(sp) v(sn) v(outp) v(outn)
echo "codes_run = 8"
.endc
.end
