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
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rsp w=7.446u l=2.387u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=outp}
T {series arm 93 ohm, bypass Ron 35 ohm across it in reference} 330 -10 0 0 0.2 0.2 {}
C {swstack.sym} 300 300 0 0 {name=xsp w=51.0u ng=20}
C {lab_pin.sym} 280 270 0 0 {name=l3 lab=inp}
C {lab_pin.sym} 280 330 0 0 {name=l4 lab=outp}
C {lab_pin.sym} 320 270 0 1 {name=l5 lab=ctlb}
C {lab_pin.sym} 320 330 0 1 {name=l6 lab=vss}
T {bypass, 51 um from the width sweep, a wider stack adds 1.04 fF/um to the node and the section no longer matches} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rpap w=6.262u l=2.367u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l7 lab=inp}
C {lab_pin.sym} 300 530 0 0 {name=l8 lab=xap}
T {shunt arm 109 ohm plus 22 ohm of its stack} 330 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=Cpap model=cap_cmim w=7.39e-6 l=7.39e-6 spiceprefix=X m=1}
C {lab_pin.sym} 700 470 0 0 {name=l9 lab=inp}
C {lab_pin.sym} 700 530 0 0 {name=l10 lab=xap}
T {83 fF, offsets the phase lead of the series stack and of the drawn coupling across it} 730 490 0 0 0.2 0.2 {}
C {swstack.sym} 300 650 0 0 {name=xpap w=81.4u ng=33}
C {lab_pin.sym} 280 620 0 0 {name=l11 lab=xap}
C {lab_pin.sym} 280 680 0 0 {name=l12 lab=vss}
C {lab_pin.sym} 320 620 0 1 {name=l13 lab=ctl}
C {lab_pin.sym} 320 680 0 1 {name=l14 lab=vss}
T {shunt stack, 22 ohm on, tracks rppd through the drive rail} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 850 0 0 {name=Rpbp w=6.262u l=2.280u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 820 0 0 {name=l15 lab=outp}
C {lab_pin.sym} 300 880 0 0 {name=l16 lab=xbp}
T {shunt arm 106 ohm plus 22 ohm of its stack} 330 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 850 0 0 {name=Cpbp model=cap_cmim w=9.15e-6 l=9.15e-6 spiceprefix=X m=1}
C {lab_pin.sym} 700 820 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 700 880 0 0 {name=l18 lab=xbp}
T {127 fF, offsets the phase lead of the series stack and of the drawn coupling across it} 730 840 0 0 0.2 0.2 {}
C {swstack.sym} 300 1000 0 0 {name=xpbp w=81.4u ng=33}
C {lab_pin.sym} 280 970 0 0 {name=l19 lab=xbp}
C {lab_pin.sym} 280 1030 0 0 {name=l20 lab=vss}
C {lab_pin.sym} 320 970 0 1 {name=l21 lab=ctl}
C {lab_pin.sym} 320 1030 0 1 {name=l22 lab=vss}
T {shunt stack, 22 ohm on, tracks rppd through the drive rail} 360 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 1250 0 0 {name=Rdcp w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1220 0 0 {name=l23 lab=inp}
C {lab_pin.sym} 300 1280 0 0 {name=l24 lab=vss}
T {line rests at 0 V DC} 330 1240 0 0 0.2 0.2 {}
T {n half} 1500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Rsn w=7.446u l=2.387u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l25 lab=inn}
C {lab_pin.sym} 1500 30 0 0 {name=l26 lab=outn}
T {series arm 93 ohm, bypass Ron 35 ohm across it in reference} 1530 -10 0 0 0.2 0.2 {}
C {swstack.sym} 1500 300 0 0 {name=xsn w=51.0u ng=20}
C {lab_pin.sym} 1480 270 0 0 {name=l27 lab=inn}
C {lab_pin.sym} 1480 330 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 1520 270 0 1 {name=l29 lab=ctlb}
C {lab_pin.sym} 1520 330 0 1 {name=l30 lab=vss}
T {bypass, 51 um from the width sweep, a wider stack adds 1.04 fF/um to the node and the section no longer matches} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=Rpan w=6.262u l=2.367u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 1500 530 0 0 {name=l32 lab=xan}
T {shunt arm 109 ohm plus 22 ohm of its stack} 1530 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 500 0 0 {name=Cpan model=cap_cmim w=7.39e-6 l=7.39e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l33 lab=inn}
C {lab_pin.sym} 1900 530 0 0 {name=l34 lab=xan}
T {83 fF, offsets the phase lead of the series stack and of the drawn coupling across it} 1930 490 0 0 0.2 0.2 {}
C {swstack.sym} 1500 650 0 0 {name=xpan w=81.4u ng=33}
C {lab_pin.sym} 1480 620 0 0 {name=l35 lab=xan}
C {lab_pin.sym} 1480 680 0 0 {name=l36 lab=vss}
C {lab_pin.sym} 1520 620 0 1 {name=l37 lab=ctl}
C {lab_pin.sym} 1520 680 0 1 {name=l38 lab=vss}
T {shunt stack, 22 ohm on, tracks rppd through the drive rail} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 850 0 0 {name=Rpbn w=6.262u l=2.280u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 820 0 0 {name=l39 lab=outn}
C {lab_pin.sym} 1500 880 0 0 {name=l40 lab=xbn}
T {shunt arm 106 ohm plus 22 ohm of its stack} 1530 840 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 850 0 0 {name=Cpbn model=cap_cmim w=9.15e-6 l=9.15e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1900 820 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 1900 880 0 0 {name=l42 lab=xbn}
T {127 fF, offsets the phase lead of the series stack and of the drawn coupling across it} 1930 840 0 0 0.2 0.2 {}
C {swstack.sym} 1500 1000 0 0 {name=xpbn w=81.4u ng=33}
C {lab_pin.sym} 1480 970 0 0 {name=l43 lab=xbn}
C {lab_pin.sym} 1480 1030 0 0 {name=l44 lab=vss}
C {lab_pin.sym} 1520 970 0 1 {name=l45 lab=ctl}
C {lab_pin.sym} 1520 1030 0 1 {name=l46 lab=vss}
T {shunt stack, 22 ohm on, tracks rppd through the drive rail} 1560 990 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 1250 0 0 {name=Rdcn w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 1220 0 0 {name=l47 lab=inn}
C {lab_pin.sym} 1500 1280 0 0 {name=l48 lab=vss}
T {line rests at 0 V DC} 1530 1240 0 0 0.2 0.2 {}
