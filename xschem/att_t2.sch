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
C {sg13g2_pr/rsil.sym} 300 0 0 0 {name=Rap w=9.527u l=0.703u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=mp}
T {input half 1.5 ohm, bypass Ron 71 ohm across both in reference} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 700 0 0 0 {name=Rbp w=9.527u l=1.131u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l3 lab=mp}
C {lab_pin.sym} 700 30 0 0 {name=l4 lab=outp}
T {output half 1.8 ohm, the drawn wiring adds about 2 ohm to each half} 730 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 150 0 0 {name=Csp model=cap_cmim w=2.00e-6 l=2.00e-6 spiceprefix=X m=1}
C {lab_pin.sym} 300 120 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 300 180 0 0 {name=l6 lab=outp}
T {6 fF, at the 2 um minimum of the capacitor} 330 140 0 0 0.2 0.2 {}
C {swstack.sym} 300 300 0 0 {name=xsp w=25.5u ng=10}
C {lab_pin.sym} 280 270 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 280 330 0 0 {name=l8 lab=outp}
C {lab_pin.sym} 320 270 0 1 {name=l9 lab=ctlb}
C {lab_pin.sym} 320 330 0 1 {name=l10 lab=vss}
T {bypass, wider stacks lower loss but add 1.04 fF/um to the node} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rpp w=7.857u l=4.913u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l11 lab=mp}
C {lab_pin.sym} 300 530 0 0 {name=l12 lab=xp}
T {shunt arm 171 ohm plus 35 ohm of its stack} 330 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=Cpp model=cap_cmim w=9.36e-6 l=9.36e-6 spiceprefix=X m=1}
C {lab_pin.sym} 700 470 0 0 {name=l13 lab=mp}
C {lab_pin.sym} 700 530 0 0 {name=l14 lab=xp}
T {133 fF, offsets the phase lead of the series stack, weight set with the drawn node capacitance} 730 490 0 0 0.2 0.2 {}
C {swstack.sym} 300 650 0 0 {name=xpp w=51.2u ng=20}
C {lab_pin.sym} 280 620 0 0 {name=l15 lab=xp}
C {lab_pin.sym} 280 680 0 0 {name=l16 lab=vss}
C {lab_pin.sym} 320 620 0 1 {name=l17 lab=ctl}
C {lab_pin.sym} 320 680 0 1 {name=l18 lab=vss}
T {shunt stack, 35 ohm on, tracks rppd through the drive rail} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=Rdcp w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l19 lab=inp}
C {lab_pin.sym} 300 930 0 0 {name=l20 lab=vss}
T {line rests at 0 V DC} 330 890 0 0 0.2 0.2 {}
T {n half} 1500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1500 0 0 0 {name=Ran w=9.527u l=0.703u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l21 lab=inn}
C {lab_pin.sym} 1500 30 0 0 {name=l22 lab=mn}
T {input half 1.5 ohm, bypass Ron 71 ohm across both in reference} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1900 0 0 0 {name=Rbn w=9.527u l=1.131u model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l23 lab=mn}
C {lab_pin.sym} 1900 30 0 0 {name=l24 lab=outn}
T {output half 1.8 ohm, the drawn wiring adds about 2 ohm to each half} 1930 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 150 0 0 {name=Csn model=cap_cmim w=2.00e-6 l=2.00e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1500 120 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 1500 180 0 0 {name=l26 lab=outn}
T {6 fF, at the 2 um minimum of the capacitor} 1530 140 0 0 0.2 0.2 {}
C {swstack.sym} 1500 300 0 0 {name=xsn w=25.5u ng=10}
C {lab_pin.sym} 1480 270 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 1480 330 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=ctlb}
C {lab_pin.sym} 1520 330 0 1 {name=l30 lab=vss}
T {bypass, wider stacks lower loss but add 1.04 fF/um to the node} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=Rpn w=7.857u l=4.913u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l31 lab=mn}
C {lab_pin.sym} 1500 530 0 0 {name=l32 lab=xn}
T {shunt arm 171 ohm plus 35 ohm of its stack} 1530 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 500 0 0 {name=Cpn model=cap_cmim w=9.36e-6 l=9.36e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l33 lab=mn}
C {lab_pin.sym} 1900 530 0 0 {name=l34 lab=xn}
T {133 fF, offsets the phase lead of the series stack, weight set with the drawn node capacitance} 1930 490 0 0 0.2 0.2 {}
C {swstack.sym} 1500 650 0 0 {name=xpn w=51.2u ng=20}
C {lab_pin.sym} 1480 620 0 0 {name=l35 lab=xn}
C {lab_pin.sym} 1480 680 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1520 620 0 1 {name=l37 lab=ctl}
C {lab_pin.sym} 1520 680 0 1 {name=l38 lab=vss}
T {shunt stack, 35 ohm on, tracks rppd through the drive rail} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=Rdcn w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l39 lab=inn}
C {lab_pin.sym} 1500 930 0 0 {name=l40 lab=vss}
T {line rests at 0 V DC} 1530 890 0 0 0.2 0.2 {}
