v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 0 0 0 {name=p1 lab=b}
C {opin.sym} -200 40 0 0 {name=p2 lab=ctl}
C {opin.sym} -200 80 0 0 {name=p3 lab=ctlb}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vdrv}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 0 0 0 {name=MP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 30 0 1 {name=l1 sig_type=std_logic lab=ctlb}
C {lab_pin.sym} 80 0 0 0 {name=l2 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 -30 0 1 {name=l3 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 120 0 0 1 {name=l4 sig_type=std_logic lab=vdrv}
T {ctlb edge near 0.9 ns at tt into 8 rppd gate branches. Kept this small because the fast edge current sets most of the far-end rail dip. Cut off when b is above vdrv} 160 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 200 0 0 {name=MN1 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 170 0 1 {name=l5 sig_type=std_logic lab=ctlb}
C {lab_pin.sym} 80 200 0 0 {name=l6 sig_type=std_logic lab=b}
C {lab_pin.sym} 120 230 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 200 0 1 {name=l8 sig_type=std_logic lab=vss}
T {pull-down matched to the pull-up} 160 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=ctlb}
C {lab_pin.sym} 620 -30 0 1 {name=l11 sig_type=std_logic lab=vdrv}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdrv}
T {same load on ctl as on ctlb} 660 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MN2 l=0.13u w=3.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l13 sig_type=std_logic lab=ctl}
C {lab_pin.sym} 580 200 0 0 {name=l14 sig_type=std_logic lab=ctlb}
C {lab_pin.sym} 620 230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=l16 sig_type=std_logic lab=vss}
T {pull-down matched to the pull-up} 660 160 0 0 0.2 0.2 {}
