* one series stack and one shunt stack of a cell, merged, with their fringe
X1 a0p x0_xsp_g1 x0_xsp_mid vss sg13_lv_nmos l=0.13u w=5e-06 ng=2 pre_layout=1
CfdX1 x0_xsp_g1 a0p 5e-16
CfsX1 x0_xsp_g1 x0_xsp_mid 5e-16
X2 b0p x0_xsp_g2 x0_xsp_mid vss sg13_lv_nmos l=0.13u w=5e-06 ng=2 pre_layout=1
X3 x0_xap x0_xpap_g1 x0_xpap_mid vss sg13_lv_nmos l=0.13u w=5e-06 ng=2 pre_layout=1
X4 vss x0_xpap_g2 x0_xpap_mid vss sg13_lv_nmos l=0.13u w=5e-06 ng=2 pre_layout=1
C0 a0p vss 1f
