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
T {0.5 dB cell, one switched shunt arm a side} 300 -220 0 0 0.25 0.25 {}
T {p half} 300 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=Rsp w=40.000u l=0.500u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=outp}
T {0.31 ohm rsil strap joins the ports, because a wire between two pins leaves one unconnected in the netlist} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rpp w=2.505u l=3.212u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l3 lab=outp}
C {lab_pin.sym} 300 530 0 0 {name=l4 lab=xp}
T {shunt arm 360 ohm plus 76 ohm of its stack} 330 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=Cpp model=cap_cmim w=4.55e-6 l=4.55e-6 spiceprefix=X m=1}
C {lab_pin.sym} 700 470 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 700 530 0 0 {name=l6 lab=xp}
T {32 fF, weight and phase step set with the drawn node capacitance} 730 490 0 0 0.2 0.2 {}
C {swstack.sym} 300 650 0 0 {name=xpp w=23.8u ng=10}
C {lab_pin.sym} 280 620 0 0 {name=l7 lab=xp}
C {lab_pin.sym} 280 680 0 0 {name=l8 lab=vss}
C {lab_pin.sym} 320 620 0 1 {name=l9 lab=ctl}
C {lab_pin.sym} 320 680 0 1 {name=l10 lab=vss}
T {shunt stack, 76 ohm on, tracks rppd through the drive rail} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=Rdcp w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l11 lab=inp}
C {lab_pin.sym} 300 930 0 0 {name=l12 lab=vss}
T {line rests at 0 V DC} 330 890 0 0 0.2 0.2 {}
T {n half} 1500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 0 0 0 {name=Rsn w=40.000u l=0.500u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=outn}
T {0.31 ohm rsil strap joins the ports, because a wire between two pins leaves one unconnected in the netlist} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=Rpn w=2.505u l=3.212u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l23 lab=outn}
C {lab_pin.sym} 1500 530 0 0 {name=l24 lab=xn}
T {shunt arm 360 ohm plus 76 ohm of its stack} 1530 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 500 0 0 {name=Cpn model=cap_cmim w=4.55e-6 l=4.55e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l25 lab=outn}
C {lab_pin.sym} 1900 530 0 0 {name=l26 lab=xn}
T {32 fF, weight and phase step set with the drawn node capacitance} 1930 490 0 0 0.2 0.2 {}
C {swstack.sym} 1500 650 0 0 {name=xpn w=23.8u ng=10}
C {lab_pin.sym} 1480 620 0 0 {name=l27 lab=xn}
C {lab_pin.sym} 1480 680 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 1520 620 0 1 {name=l29 lab=ctl}
C {lab_pin.sym} 1520 680 0 1 {name=l30 lab=vss}
T {shunt stack, 76 ohm on, tracks rppd through the drive rail} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=Rdcn w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 1500 930 0 0 {name=l32 lab=vss}
T {line rests at 0 V DC} 1530 890 0 0 0.2 0.2 {}
