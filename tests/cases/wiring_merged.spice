* the p half of one cell, merged, with one capacitor of the extraction on each inner track
.subckt atten_cells a0p b0p ctl0 ctlb0 vss
X1 a0p x0_xsp_g1 x0_xsp_mid vss sg13_lv_nmos l=0.13u w=5e-06 ng=2 pre_layout=1
X2 b0p x0_xsp_g2 x0_xsp_mid vss sg13_lv_nmos l=0.13u w=5e-06 ng=2 pre_layout=1
X3 x0_xap x0_xpap_g1 x0_xpap_mid vss sg13_lv_nmos l=0.13u w=5e-06 ng=2 pre_layout=1
X4 vss x0_xpap_g2 x0_xpap_mid vss sg13_lv_nmos l=0.13u w=5e-06 ng=2 pre_layout=1
X5 x0_mp a0p vss rppd l=2u w=5u
X6 b0p x0_mp vss rsil l=0.5u w=2u
X7 a0p x0_xap vss rppd l=2u w=5u
X8 a0p x0_xap cap_cmim l=5u w=5u
X9 a0p vss vss rppd l=30u w=0.5u
C1 x0_mp vss 2f
C2 x0_xap vss 3f
.ends atten_cells
