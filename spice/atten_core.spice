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
xfa0p   a0p    a0p_cell   vss  feed  r=0.5372  l=82.7p  c=6.73f
* a0n: 104.2 um, 71.0 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.5471  l=84.6p  c=6.91f
* b0p: 110.3 um, 53.7 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.5793  l=101.8p  c=5.22f
* a1p: 71.5 um, 54.4 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.3753  l=65.9p  c=5.30f
* b0n: 108.8 um, 52.1 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.5711  l=100.0p  c=5.07f
* a1n: 69.9 um, 52.8 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.3671  l=64.3p  c=5.15f
* b1p: 123.4 um, 73.2 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.6478  l=115.8p  c=7.13f
* a2p: 74.2 um, 51.6 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.3897  l=69.7p  c=5.03f
* b1n: 128.1 um, 77.9 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.6727  l=121.5p  c=7.59f
* a2n: 79.0 um, 56.4 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.4146  l=74.9p  c=5.49f
* b2p: 133.1 um, 101.8 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.6989  l=124.8p  c=9.91f
* a3p: 63.0 um, 47.8 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.3306  l=59.0p  c=4.66f
* b2n: 130.2 um, 98.9 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.6837  l=121.3p  c=9.63f
* a3n: 60.1 um, 44.9 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.3154  l=56.0p  c=4.37f
* b3p: 173.2 um, 81.6 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.9091  l=168.7p  c=7.94f
* a4p: 63.1 um, 36.4 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.3312  l=61.5p  c=3.54f
* b3n: 174.6 um, 83.0 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.9165  l=170.5p  c=8.08f
* a4n: 64.5 um, 37.8 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.3387  l=63.0p  c=3.68f
* b4p: 225.4 um, 136.3 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.1831  l=233.0p  c=13.27f
* a5p: 93.1 um, 59.9 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.4890  l=96.3p  c=5.83f
* b4n: 223.6 um, 134.6 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.1741  l=230.7p  c=13.11f
* a5n: 91.4 um, 58.2 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.4800  l=94.3p  c=5.67f
* b5p: 107.8 um, 51.1 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.5658  l=101.5p  c=4.97f
* a6p: 93.1 um, 59.9 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.4890  l=87.8p  c=5.83f
* b5n: 107.8 um, 51.1 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.5658  l=101.5p  c=4.97f
* a6n: 93.1 um, 59.9 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.4890  l=87.8p  c=5.83f
* b6p: 135.8 um, 79.1 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.7127  l=117.3p  c=7.70f
* b6n: 100.1 um, 43.4 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.5253  l=80.5p  c=4.22f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_fed

.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side; sections 2 to 5 have no coil drawn, the line
* between their cells carries the section (feed elements)
xl0p  inp   a0p   coil  l=106p
xl0n  inn   a0n   coil  l=106p
xl1p  b0p   a1p   coil  l=93p
xl1n  b0n   a1n   coil  l=93p
xl2p  b1p   a2p   coil  l=1p
xl2n  b1n   a2n   coil  l=1p
xl3p  b2p   a3p   coil  l=1p
xl3n  b2n   a3n   coil  l=1p
xl4p  b3p   a4p   coil  l=1p
xl4n  b3n   a4n   coil  l=1p
xl5p  b4p   a5p   coil  l=1p
xl5n  b4n   a5n   coil  l=1p
xl6p  b5p   a6p   coil  l=134p
xl6n  b5n   a6n   coil  l=134p
xl7p  b6p   outp  coil  l=78p
xl7n  b6n   outn  coil  l=78p

* cells and feeds
xfed  a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
