* ---------------------------------------------------------------------------
* atten_core.spice  seven-cell differential attenuator line
* ---------------------------------------------------------------------------
* Feed line from a cell port to its coil, as an estimate until the coils are
* drawn. Half the undrawn part's capacitance sits at each end.
.subckt feed a b vss r=0.01 l=1p c=1f
ca  a    vss  {c/2}
lf  a    mid  {l}
rf  mid  b    {r}
cb  b    vss  {c/2}
.ends feed

* drawn cells with their feed lines, every coil terminal a port
.subckt atten_fed a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* feed lines, estimated from the drawn core by layout/atten_cells.tcl
* (build/layout/feed_lines.spice): r at wcs, l of the whole length (a share
* by length of the line where a section has no coil footprint), c of the
* undrawn part only, since the drawn track is in the extraction
* a0p: 103.4 um, 69.1 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.5428  l=83.8p  c=6.73f
* a0n: 105.6 um, 71.3 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.5542  l=86.0p  c=6.94f
* b0p: 110.5 um, 53.5 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.5802  l=101.9p  c=5.21f
* a1p: 71.4 um, 54.3 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.3747  l=65.8p  c=5.29f
* b0n: 109.2 um, 52.2 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.5733  l=100.4p  c=5.09f
* a1n: 70.1 um, 53.0 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.3678  l=64.4p  c=5.16f
* b1p: 123.2 um, 73.0 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.6466  l=115.6p  c=7.10f
* a2p: 74.2 um, 51.6 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.3897  l=69.7p  c=5.03f
* b1n: 127.8 um, 77.6 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.6709  l=121.1p  c=7.55f
* a2n: 78.9 um, 56.3 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.4140  l=74.7p  c=5.48f
* b2p: 133.3 um, 101.7 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.6996  l=124.9p  c=9.91f
* a3p: 62.9 um, 47.8 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.3303  l=59.0p  c=4.65f
* b2n: 130.4 um, 98.9 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.6847  l=121.5p  c=9.63f
* a3n: 60.1 um, 44.9 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.3154  l=56.0p  c=4.37f
* b3p: 173.0 um, 81.4 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.9082  l=168.5p  c=7.93f
* a4p: 63.0 um, 36.3 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.3309  l=61.4p  c=3.53f
* b3n: 174.4 um, 82.9 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.9158  l=170.3p  c=8.07f
* a4n: 64.5 um, 37.7 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.3384  l=63.0p  c=3.67f
* b4p: 225.3 um, 136.5 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.1831  l=233.1p  c=13.29f
* a5p: 94.3 um, 60.0 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.4953  l=97.6p  c=5.85f
* b4n: 223.4 um, 134.6 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.1730  l=230.6p  c=13.10f
* a5n: 92.4 um, 58.1 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.4853  l=95.4p  c=5.66f
* b5p: 108.2 um, 51.2 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.5681  l=102.1p  c=4.99f
* a6p: 94.3 um, 60.0 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.4953  l=89.0p  c=5.85f
* b5n: 108.2 um, 51.2 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.5681  l=102.1p  c=4.99f
* a6n: 94.3 um, 60.0 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.4953  l=89.0p  c=5.85f
* b6p: 136.3 um, 79.3 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.7157  l=117.9p  c=7.73f
* b6n: 100.3 um, 43.4 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.5268  l=80.7p  c=4.22f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_fed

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
