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
* a0p: 102.3 um, 69.1 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.5371  l=82.7p  c=6.73f
* a0n: 103.4 um, 70.2 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.5427  l=83.8p  c=6.83f
* b0p: 109.2 um, 53.3 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.5732  l=100.5p  c=5.19f
* a1p: 71.1 um, 54.1 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.3735  l=65.5p  c=5.26f
* b0n: 107.5 um, 51.7 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.5646  l=98.6p  c=5.03f
* a1n: 69.5 um, 52.4 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.3650  l=63.8p  c=5.11f
* b1p: 122.7 um, 72.5 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.6441  l=115.1p  c=7.06f
* a2p: 74.2 um, 51.6 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.3897  l=69.6p  c=5.03f
* b1n: 127.1 um, 76.9 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.6672  l=120.3p  c=7.49f
* a2n: 78.6 um, 56.0 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.4128  l=74.4p  c=5.45f
* b2p: 133.3 um, 101.9 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.6998  l=125.0p  c=9.92f
* a3p: 63.0 um, 47.9 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.3309  l=59.1p  c=4.66f
* b2n: 130.3 um, 98.9 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.6843  l=121.4p  c=9.63f
* a3n: 60.1 um, 44.9 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.3154  l=56.0p  c=4.37f
* b3p: 173.3 um, 81.7 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.9096  l=168.8p  c=7.95f
* a4p: 63.1 um, 36.3 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.3311  l=61.5p  c=3.54f
* b3n: 174.8 um, 83.2 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.9175  l=170.7p  c=8.10f
* a4n: 64.6 um, 37.8 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.3390  l=63.1p  c=3.68f
* b4p: 224.9 um, 135.9 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.1807  l=232.4p  c=13.23f
* a5p: 92.7 um, 59.5 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.4867  l=95.8p  c=5.79f
* b4n: 223.6 um, 134.6 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.1737  l=230.6p  c=13.10f
* a5n: 91.4 um, 58.2 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.4798  l=94.3p  c=5.66f
* b5p: 134.1 um, 78.2 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.7041  l=115.6p  c=7.62f
* a6p: 102.3 um, 69.1 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.5371  l=82.7p  c=6.73f
* b5n: 99.2 um, 43.4 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.5210  l=79.6p  c=4.22f
* a6n: 103.4 um, 70.2 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.5427  l=83.8p  c=6.83f
* b6p: 134.1 um, 78.3 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.7041  l=115.6p  c=7.62f
* b6n: 99.2 um, 43.4 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.5210  l=79.6p  c=4.22f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_fed

.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side; sections 2 to 5 have no coil drawn, the line
* between their cells carries the section (feed elements)
xl0p  inp   a0p   coil  l=122p
xl0n  inn   a0n   coil  l=122p
xl1p  b0p   a1p   coil  l=147p
xl1n  b0n   a1n   coil  l=147p
xl2p  b1p   a2p   coil  l=1p
xl2n  b1n   a2n   coil  l=1p
xl3p  b2p   a3p   coil  l=1p
xl3n  b2n   a3n   coil  l=1p
xl4p  b3p   a4p   coil  l=1p
xl4n  b3n   a4n   coil  l=1p
xl5p  b4p   a5p   coil  l=1p
xl5n  b4n   a5n   coil  l=1p
xl6p  b5p   a6p   coil  l=221p
xl6n  b5n   a6n   coil  l=221p
xl7p  b6p   outp  coil  l=103p
xl7n  b6n   outn  coil  l=103p

* cells and feeds
xfed  a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
