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
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rap w=21.255u l=0.500u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 300 30 0 0 {name=l2 lab=mp}
T {input half 9.4 ohm, bypass Ron 32 ohm across both in reference} 330 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 0 0 0 {name=Rbp w=21.255u l=1.998u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -30 0 0 {name=l3 lab=mp}
C {lab_pin.sym} 700 30 0 0 {name=l4 lab=outp}
T {output half 27.7 ohm} 730 -10 0 0 0.2 0.2 {}
C {swstack.sym} 300 300 0 0 {name=xsp w=56.3u ng=23}
C {lab_pin.sym} 280 270 0 0 {name=l5 lab=inp}
C {lab_pin.sym} 280 330 0 0 {name=l6 lab=outp}
C {lab_pin.sym} 320 270 0 1 {name=l7 lab=ctlb}
C {lab_pin.sym} 320 330 0 1 {name=l8 lab=vss}
T {bypass, wider stacks lower loss but add 1.04 fF/um to the node} 360 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 500 0 0 {name=Rpp w=7.884u l=10.003u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 470 0 0 {name=l9 lab=mp}
C {lab_pin.sym} 300 530 0 0 {name=l10 lab=xp}
T {shunt arm 339 ohm plus 26 ohm of its stack, mostly capacitive in the band} 330 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 500 0 0 {name=Cpp model=cap_cmim w=11.03e-6 l=11.03e-6 spiceprefix=X m=1}
C {lab_pin.sym} 700 470 0 0 {name=l11 lab=mp}
C {lab_pin.sym} 700 530 0 0 {name=l12 lab=xp}
T {184 fF, offsets the phase lead of the series stack and of the drawn coupling across it} 730 490 0 0 0.2 0.2 {}
C {swstack.sym} 300 650 0 0 {name=xpp w=68.2u ng=27}
C {lab_pin.sym} 280 620 0 0 {name=l13 lab=xp}
C {lab_pin.sym} 280 680 0 0 {name=l14 lab=vss}
C {lab_pin.sym} 320 620 0 1 {name=l15 lab=ctl}
C {lab_pin.sym} 320 680 0 1 {name=l16 lab=vss}
T {shunt stack, 26 ohm on, tracks rppd through the drive rail} 360 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 900 0 0 {name=Rdcp w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 300 930 0 0 {name=l18 lab=vss}
T {line rests at 0 V DC} 330 890 0 0 0.2 0.2 {}
T {n half} 1500 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=Ran w=21.255u l=0.500u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=inn}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=mn}
T {input half 9.4 ohm, bypass Ron 32 ohm across both in reference} 1530 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1900 0 0 0 {name=Rbn w=21.255u l=1.998u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1900 -30 0 0 {name=l21 lab=mn}
C {lab_pin.sym} 1900 30 0 0 {name=l22 lab=outn}
T {output half 27.7 ohm} 1930 -10 0 0 0.2 0.2 {}
C {swstack.sym} 1500 300 0 0 {name=xsn w=56.3u ng=23}
C {lab_pin.sym} 1480 270 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 1480 330 0 0 {name=l24 lab=outn}
C {lab_pin.sym} 1520 270 0 1 {name=l25 lab=ctlb}
C {lab_pin.sym} 1520 330 0 1 {name=l26 lab=vss}
T {bypass, wider stacks lower loss but add 1.04 fF/um to the node} 1560 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=Rpn w=7.884u l=10.003u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l27 lab=mn}
C {lab_pin.sym} 1500 530 0 0 {name=l28 lab=xn}
T {shunt arm 339 ohm plus 26 ohm of its stack, mostly capacitive in the band} 1530 490 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1900 500 0 0 {name=Cpn model=cap_cmim w=11.03e-6 l=11.03e-6 spiceprefix=X m=1}
C {lab_pin.sym} 1900 470 0 0 {name=l29 lab=mn}
C {lab_pin.sym} 1900 530 0 0 {name=l30 lab=xn}
T {184 fF, offsets the phase lead of the series stack and of the drawn coupling across it} 1930 490 0 0 0.2 0.2 {}
C {swstack.sym} 1500 650 0 0 {name=xpn w=68.2u ng=27}
C {lab_pin.sym} 1480 620 0 0 {name=l31 lab=xn}
C {lab_pin.sym} 1480 680 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 1520 620 0 1 {name=l33 lab=ctl}
C {lab_pin.sym} 1520 680 0 1 {name=l34 lab=vss}
T {shunt stack, 26 ohm on, tracks rppd through the drive rail} 1560 640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=Rdcn w=0.500u l=38.890u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 870 0 0 {name=l35 lab=inn}
C {lab_pin.sym} 1500 930 0 0 {name=l36 lab=vss}
T {line rests at 0 V DC} 1530 890 0 0 0.2 0.2 {}
