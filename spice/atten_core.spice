* ---------------------------------------------------------------------------
* atten_core.spice  seven-cell differential attenuator line
* ---------------------------------------------------------------------------
.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side
xl0p  inp   a0p   coil  l=201p
xl0n  inn   a0n   coil  l=201p
xl1p  b0p   a1p   coil  l=365p
xl1n  b0n   a1n   coil  l=365p
xl2p  b1p   a2p   coil  l=199p
xl2n  b1n   a2n   coil  l=199p
xl3p  b2p   a3p   coil  l=141p
xl3n  b2n   a3n   coil  l=141p
xl4p  b3p   a4p   coil  l=202p
xl4n  b3n   a4n   coil  l=202p
xl5p  b4p   a5p   coil  l=297p
xl5n  b4n   a5n   coil  l=297p
xl6p  b5p   a6p   coil  l=402p
xl6n  b5n   a6n   coil  l=402p
xl7p  b6p   outp  coil  l=201p
xl7n  b6n   outn  coil  l=201p

* cells in line order
x0  a0p a0n b0p b0n ctl0 ctlb0 vss  att_pi8
x1  a1p a1n b1p b1n ctl1 ctlb1 vss  att_t4
x2  a2p a2n b2p b2n ctl2 ctlb2 vss  att_st05
x3  a3p a3n b3p b3n ctl3 ctlb3 vss  att_t2
x4  a4p a4n b4p b4n ctl4 ctlb4 vss  att_st1
x5  a5p a5n b5p b5n ctl5 ctlb5 vss  att_pi8
x6  a6p a6n b6p b6n ctl6 ctlb6 vss  att_pi8

* wire loads between cells (estimate, 4 fF a node before layout)
cwa0p  a0p vss  4f
cwa0n  a0n vss  4f
cwb0p  b0p vss  4f
cwb0n  b0n vss  4f
cwa1p  a1p vss  4f
cwa1n  a1n vss  4f
cwb1p  b1p vss  4f
cwb1n  b1n vss  4f
cwa2p  a2p vss  4f
cwa2n  a2n vss  4f
cwb2p  b2p vss  4f
cwb2n  b2n vss  4f
cwa3p  a3p vss  4f
cwa3n  a3n vss  4f
cwb3p  b3p vss  4f
cwb3n  b3n vss  4f
cwa4p  a4p vss  4f
cwa4n  a4n vss  4f
cwb4p  b4p vss  4f
cwb4n  b4n vss  4f
cwa5p  a5p vss  4f
cwa5n  a5n vss  4f
cwb5p  b5p vss  4f
cwb5n  b5n vss  4f
cwa6p  a6p vss  4f
cwa6n  a6n vss  4f
cwb6p  b6p vss  4f
cwb6n  b6n vss  4f
.ends atten_core
