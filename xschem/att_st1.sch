v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=inp}
C {iopin.sym} 0 40 0 0 {name=p2 lab=inn}
C {iopin.sym} 0 80 0 0 {name=p3 lab=outp}
C {iopin.sym} 0 120 0 0 {name=p4 lab=outn}
C {ipin.sym} 0 160 0 0 {name=p5 lab=ctl}
C {ipin.sym} 0 200 0 0 {name=p6 lab=ctlb}
C {iopin.sym} 0 240 0 0 {name=p7 lab=vss}
T {p half} 300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=Rsp w=11.362u l=0.500u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=outp}
T {1.1 ohm rsil strap at its 0.5 um minimum, the chain on the drawn core centres with no series resistor} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=Csp model=cap_cmim w=3.31e-6 l=3.31e-6 spiceprefix=X m=1}
C {lab_pin.sym} 300 120 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 300 180 0 0 {name=l4 lab=outp}
T {17 fF, kept across the strap, where it has no effect} 330 140 0 0 0.2 0.2 {}
C {swstack.sym} 300 300 0 0 {name=xsp w=26.9u ng=11}
C {lab_pin.sym} 280 270 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 280 330 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 320 270 0 1 {name=l7 lab=ctlb}
C {lab_pin.sym} 320 330 0 1 {name=l8 lab=vss}
T {bypass, wider stacks lower loss but add 1.04 fF/um to the node} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rpp w=3.826u l=8.694u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l9 lab=outp}
C {lab_pin.sym} 300 530 0 0 {name=l10 lab=xp}
T {shunt arm 608 ohm plus 99 ohm of its stack, mostly capacitive in the band} 330 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=Cpp model=cap_cmim w=8.59e-6 l=8.59e-6 spiceprefix=X m=1}
C {lab_pin.sym} 700 470 0 0 {name=l11 lab=outp}
C {lab_pin.sym} 700 530 0 0 {name=l12 lab=xp}
T {112 fF, weight and phase step set with the drawn node capacitance} 730 490 0 0 0.2 0.2 {}
C {swstack.sym} 300 650 0 0 {name=xpp w=18.3u ng=7}
C {lab_pin.sym} 280 620 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 280 680 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 320 620 0 1 {name=l15 lab=ctl}
C {lab_pin.sym} 320 680 0 1 {name=l16 lab=vss}
T {shunt stack, 99 ohm on, tracks rppd through the drive rail} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=Rdcp w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 300 930 0 0 {name=l18 lab=vss}
T {line rests at 0 V DC} 330 890 0 0 0.2 0.2 {}
T {n half} 1500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 0 0 0 {name=Rsn w=11.362u l=0.500u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=outn}
T {1.1 ohm rsil strap at its 0.5 um minimum, the chain on the drawn core centres with no series resistor} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 150 0 0 {name=Csn model=cap_cmim w=3.31e-6 l=3.31e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1500 120 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 1500 180 0 0 {name=l22 lab=outn}
T {17 fF, kept across the strap, where it has no effect} 1530 140 0 0 0.2 0.2 {}
C {swstack.sym} 1500 300 0 0 {name=xsn w=26.9u ng=11}
C {lab_pin.sym} 1480 270 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1480 330 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 1520 270 0 1 {name=l25 lab=ctlb}
C {lab_pin.sym} 1520 330 0 1 {name=l26 lab=vss}
T {bypass, wider stacks lower loss but add 1.04 fF/um to the node} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=Rpn w=3.826u l=8.694u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l27 lab=outn}
C {lab_pin.sym} 1500 530 0 0 {name=l28 lab=xn}
T {shunt arm 608 ohm plus 99 ohm of its stack, mostly capacitive in the band} 1530 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 500 0 0 {name=Cpn model=cap_cmim w=8.59e-6 l=8.59e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l29 lab=outn}
C {lab_pin.sym} 1900 530 0 0 {name=l30 lab=xn}
T {112 fF, weight and phase step set with the drawn node capacitance} 1930 490 0 0 0.2 0.2 {}
C {swstack.sym} 1500 650 0 0 {name=xpn w=18.3u ng=7}
C {lab_pin.sym} 1480 620 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 1480 680 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1520 620 0 1 {name=l33 lab=ctl}
C {lab_pin.sym} 1520 680 0 1 {name=l34 lab=vss}
T {shunt stack, 99 ohm on, tracks rppd through the drive rail} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=Rdcn w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 1500 930 0 0 {name=l36 lab=vss}
T {line rests at 0 V DC} 1530 890 0 0 0.2 0.2 {}
