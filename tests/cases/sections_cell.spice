* ---------------------------------------------------------------------------
* sections_cell.spice  one shunt cell in the style of the merged extraction
* ---------------------------------------------------------------------------
.subckt atten_cells a0p a0n b0p b0n ctl0 ctlb0 vss
X1 b0p x0_xpp_g1 x0_xpp_mid vss sg13_lv_nmos l=0.13u w=2.5e-05 ng=10
X2 x0_xpp_mid x0_xpp_g2 vss_t1 vss sg13_lv_nmos l=0.13u w=2.5e-05 ng=10
X3 ctl0 x0_xpp_g1 vss rppd l=12.4u w=0.5u
X4 ctl0 x0_xpp_g2 vss rppd l=12.4u w=0.5u
X5 b0p x0_xpp_mid vss rppd l=19.1u w=0.5u
X6 a0p b0p vss rsil l=0.5u w=40u
X7 b0p x0_xp vss rppd l=2.09u w=2.51u
X8 b0p x0_xp cap_cmim l=3.65u w=3.65u
X9 b0n x0_xn vss rppd l=2.09u w=2.51u
X10 b0n x0_xn cap_cmim l=3.65u w=3.65u
X11 a0n b0n vss rsil l=0.5u w=40u
X12 b0n x0_xpn_g1 x0_xpn_mid vss sg13_lv_nmos l=0.13u w=2.5e-05 ng=10
X13 ctl0 x0_xpn_g1 vss rppd l=12.4u w=0.5u
Rt1 vss_t1 vss 2.5
Cw1 b0p a1p 1e-16
Cw2 x0_xp net_floating 2e-16
.ends atten_cells
