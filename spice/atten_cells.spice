* ---------------------------------------------------------------------------
* atten_cells.spice  seven attenuator cells, every coil terminal a port
* ---------------------------------------------------------------------------
.subckt atten_cells a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

x0  a0p a0n b0p b0n ctl0 ctlb0 vss  att_pi8
x1  a1p a1n b1p b1n ctl1 ctlb1 vss  att_t4
x2  a2p a2n b2p b2n ctl2 ctlb2 vss  att_st05
x3  a3p a3n b3p b3n ctl3 ctlb3 vss  att_t2
x4  a4p a4n b4p b4n ctl4 ctlb4 vss  att_st1
x5  a5p a5n b5p b5n ctl5 ctlb5 vss  att_pi8
x6  a6p a6n b6p b6n ctl6 ctlb6 vss  att_pi8
.ends atten_cells
