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
* (build/layout/feed_lines.spice): r at wcs, l of the whole length, c of
* the undrawn part only, since the drawn track is in the extraction
* a0p: 134.5 um, 102.2 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.7059  l=116.0p  c=9.95f
* a0n: 134.5 um, 102.2 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.7059  l=116.0p  c=9.95f
* b0p: 137.2 um, 100.2 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.7205  l=118.9p  c=9.75f
* a1p: 118.0 um, 100.9 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.6195  l=98.7p  c=9.83f
* b0n: 137.0 um, 99.9 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.7191  l=118.6p  c=9.73f
* a1n: 117.7 um, 100.6 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.6181  l=98.4p  c=9.80f
* b1p: 154.3 um, 118.7 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.8099  l=137.3p  c=11.56f
* a2p: 128.7 um, 106.1 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.6755  l=109.9p  c=10.33f
* b1n: 156.7 um, 121.2 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.8229  l=139.9p  c=11.80f
* a2n: 131.1 um, 108.5 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.6884  l=112.4p  c=10.57f
* b2p: 150.2 um, 119.0 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.7887  l=132.9p  c=11.59f
* a3p: 115.4 um, 100.3 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.6059  l=96.1p  c=9.76f
* b2n: 146.9 um, 115.7 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.7712  l=129.3p  c=11.26f
* a3n: 112.1 um, 96.9 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.5884  l=92.6p  c=9.44f
* b3p: 166.0 um, 109.7 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.8717  l=150.2p  c=10.68f
* a4p: 107.9 um, 81.2 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.5666  l=88.4p  c=7.91f
* b3n: 167.0 um, 110.6 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.8765  l=151.2p  c=10.77f
* a4n: 108.9 um, 82.1 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.5715  l=89.3p  c=8.00f
* b4p: 202.9 um, 144.1 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.0654  l=191.6p  c=14.03f
* a5p: 150.2 um, 118.0 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.7887  l=132.9p  c=11.49f
* b4n: 203.2 um, 144.3 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.0667  l=191.9p  c=14.05f
* a5n: 150.5 um, 118.2 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.7900  l=133.1p  c=11.51f
* b5p: 135.1 um, 98.0 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.7092  l=116.6p  c=9.54f
* a6p: 139.1 um, 106.8 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.7301  l=120.9p  c=10.40f
* b5n: 135.1 um, 98.0 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.7092  l=116.6p  c=9.54f
* a6n: 139.1 um, 106.8 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.7301  l=120.9p  c=10.40f
* b6p: 144.3 um, 107.2 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.7575  l=126.5p  c=10.44f
* b6n: 144.3 um, 107.2 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.7575  l=126.5p  c=10.44f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_fed

.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side
xl0p  inp   a0p   coil  l=220p
xl0n  inn   a0n   coil  l=220p
xl1p  b0p   a1p   coil  l=328p
xl1n  b0n   a1n   coil  l=328p
xl2p  b1p   a2p   coil  l=167p
xl2n  b1n   a2n   coil  l=167p
xl3p  b2p   a3p   coil  l=150p
xl3n  b2n   a3n   coil  l=150p
xl4p  b3p   a4p   coil  l=96p
xl4n  b3n   a4n   coil  l=96p
xl5p  b4p   a5p   coil  l=200p
xl5n  b4n   a5n   coil  l=200p
xl6p  b5p   a6p   coil  l=491p
xl6n  b5n   a6n   coil  l=491p
xl7p  b6p   outp  coil  l=186p
xl7n  b6n   outn  coil  l=186p

* cells and feeds
xfed  a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
