v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
da.sch  npn13G2 differential driver amplifier
------------------------------------------------------------} -300 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -300 40 0 0 {name=p2 lab=inn}
C {opin.sym} -300 80 0 0 {name=p3 lab=outp}
C {opin.sym} -300 120 0 0 {name=p4 lab=outn}
C {ipin.sym} -300 160 0 0 {name=p5 lab=vb}
C {iopin.sym} -300 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -300 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1 model=cap_cmim w=21.22e-6 l=21.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bp}
T {0.68 pF series arm of the input match, 9 ohm at 27 GHz} 60 -20 0 0 0.2 0.2 {}
C {coil.sym} 300 0 0 0 {name=x1 l=320p}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=bp}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=vb}
T {320 pH resonates the base C near 27 GHz at slow_hot, carries the base bias} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=4e-6 l=1.480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=bp}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=vb}
T {114 ohm, chosen from a sweep with the base coil and the series cap} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 750 0 0 0 {name=R7 w=5e-6 l=2.300e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -30 0 0 {name=l7 lab=bp}
C {lab_pin.sym} 750 30 0 0 {name=l8 lab=basep}
T {5 ohm damps the Cbc loop above 50 GHz} 810 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 920 -30 0 1 {name=l9 lab=cp}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=basep}
C {lab_pin.sym} 920 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l12 lab=vss}
T {Nx=10, ratio 10 to the one-emitter reference, 5.3 mA at tt} 960 -20 0 0 0.2 0.2 {}
C {coil.sym} 1200 0 0 0 {name=x3 l=372p}
C {lab_pin.sym} 1200 -30 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 1200 30 0 0 {name=l14 lab=cp}
T {372 pH tunes out the collector C and the cross cap} 1260 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R3 w=4e-6 l=5.458e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 1500 30 0 0 {name=l16 lab=cp}
T {372 ohm, raised from 134 ohm once the pair was neutralized} 1560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C3 model=cap_cmim w=7.90e-6 l=7.90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 0 {name=l17 lab=cp}
C {lab_pin.sym} 1800 30 0 0 {name=l18 lab=outp}
T {95 fF output coupling, steps 50 ohm up to the collector} 1860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=R5 w=2e-6 l=1.076e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 -30 0 0 {name=l19 lab=outp}
C {lab_pin.sym} 2100 30 0 0 {name=l20 lab=vss}
T {175 ohm loads the port below the band, so mu stays above 1.2 at low frequency} 2160 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C5 model=cap_cmim w=3.16e-6 l=3.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 0 {name=l21 lab=cp}
C {lab_pin.sym} 900 280 0 0 {name=l22 lab=basen}
T {15.5 fF cross cap, about the pair's Cbc, makes the differential mode nearly unilateral} 960 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=C2 model=cap_cmim w=21.22e-6 l=21.22e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 470 0 0 {name=l23 lab=inn}
C {lab_pin.sym} 0 530 0 0 {name=l24 lab=bn}
C {coil.sym} 300 500 0 0 {name=x2 l=320p}
C {lab_pin.sym} 300 470 0 0 {name=l25 lab=bn}
C {lab_pin.sym} 300 530 0 0 {name=l26 lab=vb}
C {sg13g2_pr/rppd.sym} 600 500 0 0 {name=R2 w=4e-6 l=1.480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 470 0 0 {name=l27 lab=bn}
C {lab_pin.sym} 600 530 0 0 {name=l28 lab=vb}
C {sg13g2_pr/rsil.sym} 750 500 0 0 {name=R8 w=5e-6 l=2.300e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 470 0 0 {name=l29 lab=bn}
C {lab_pin.sym} 750 530 0 0 {name=l30 lab=basen}
C {sg13g2_pr/npn13G2.sym} 900 500 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 920 470 0 1 {name=l31 lab=cn}
C {lab_pin.sym} 880 500 0 0 {name=l32 lab=basen}
C {lab_pin.sym} 920 530 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 920 500 0 1 {name=l34 lab=vss}
C {coil.sym} 1200 500 0 0 {name=x4 l=372p}
C {lab_pin.sym} 1200 470 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1200 530 0 0 {name=l36 lab=cn}
C {sg13g2_pr/rppd.sym} 1500 500 0 0 {name=R4 w=4e-6 l=5.458e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 470 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1500 530 0 0 {name=l38 lab=cn}
C {sg13g2_pr/cap_cmim.sym} 1800 500 0 0 {name=C4 model=cap_cmim w=7.90e-6 l=7.90e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 470 0 0 {name=l39 lab=cn}
C {lab_pin.sym} 1800 530 0 0 {name=l40 lab=outn}
C {sg13g2_pr/rppd.sym} 2100 500 0 0 {name=R6 w=2e-6 l=1.076e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2100 470 0 0 {name=l41 lab=outn}
C {lab_pin.sym} 2100 530 0 0 {name=l42 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 750 0 0 {name=C6 model=cap_cmim w=3.16e-6 l=3.16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 720 0 0 {name=l43 lab=cn}
C {lab_pin.sym} 900 780 0 0 {name=l44 lab=basep}
C {sg13g2_pr/rppd.sym} 1200 750 0 0 {name=R9 w=60e-6 l=1.571e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 720 0 0 {name=l45 lab=tail}
C {lab_pin.sym} 1200 780 0 0 {name=l46 lab=vss}
T {8 ohm tail loads only the common mode and drops 85 mV against the reference rsil in da_bias} 1260 730 0 0 0.2 0.2 {}
