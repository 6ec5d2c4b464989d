* atten_core of an earlier drawing, a coil in every section (a test case of benches/cells.py)
.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side; sections 1 to 6 have no coil drawn, the line
* between their cells carries the section (feed elements)
xl0p  inp   a0p   coil  l=83p
xl0n  inn   a0n   coil  l=83p
xl1p  b0p   a1p   coil  l=1p
xl1n  b0n   a1n   coil  l=1p
xl2p  b1p   a2p   coil  l=1p
xl2n  b1n   a2n   coil  l=1p
xl3p  b2p   a3p   coil  l=1p
xl3n  b2n   a3n   coil  l=1p
xl4p  b3p   a4p   coil  l=1p
xl4n  b3n   a4n   coil  l=1p
xl5p  b4p   a5p   coil  l=1p
xl5n  b4n   a5n   coil  l=1p
xl6p  b5p   a6p   coil  l=1p
xl6n  b5n   a6n   coil  l=1p
xl7p  b6p   outp  coil  l=61p
xl7n  b6n   outn  coil  l=61p

* cells and feeds
xfed  a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
