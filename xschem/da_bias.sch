v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
da_bias.sch  reference mirror and ib sink for da
------------------------------------------------------------} -300 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=iref}
C {opin.sym} -300 40 0 0 {name=p2 lab=vb}
C {iopin.sym} -300 80 0 0 {name=p3 lab=ib}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ve}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {One emitter at 0.5 mA, the pair's density} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R1 w=1e-6 l=1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 300 30 0 0 {name=l6 lab=vb}
T {Carries only base current, keeps the loop overdamped} 360 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 0 0 0 {name=C1 model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l7 lab=vb}
C {lab_pin.sym} 600 30 0 0 {name=l8 lab=vss}
T {1.35 pF vb decap, about 0.3 ns with the degenerated diode} 660 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 270 0 1 {name=l9 lab=ib}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=vb}
C {lab_pin.sym} 20 330 0 1 {name=l11 lab=ie}
C {lab_pin.sym} 20 300 0 1 {name=l12 lab=vss}
T {Widlar branch for the 50 uA ib sink} 60 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R2 w=1e-6 l=5.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 270 0 0 {name=l13 lab=ie}
C {lab_pin.sym} 300 330 0 0 {name=l14 lab=ve}
T {1.5 kohm drops the 60 mV of a 10:1 current ratio, returned to ve so ib ignores R3} 360 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C2 model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 270 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l16 lab=vss}
T {Rail bypass next to the mirror} 660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 900 0 0 0 {name=R3 w=2e-6 l=44.65e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 0 {name=l17 lab=ve}
C {lab_pin.sym} 900 30 0 0 {name=l18 lab=vss}
T {160 ohm rsil drops 85 mV like the pair's rppd tail. rsil tracks VT, so the pair current rises with temperature and holds gm} 960 -20 0 0 0.2 0.2 {}
