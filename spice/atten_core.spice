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

* feed lines, estimated from the drawn core by layout/atten_cells.tcl
* (build/layout/feed_lines.spice): r at wcs, l of the whole length, c of
* the undrawn part only, since the drawn track is in the extraction
* a0p: 123.1 um, 96.2 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.8614  l=108.4p  c=8.82f
* a0n: 123.1 um, 96.2 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.8614  l=108.4p  c=8.82f
* b0p: 124.6 um, 92.9 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.8720  l=110.1p  c=8.52f
* a1p: 91.2 um, 80.3 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.6387  l=75.0p  c=7.37f
* b0n: 124.6 um, 92.9 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.8720  l=110.1p  c=8.52f
* a1n: 91.2 um, 80.3 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.6387  l=75.0p  c=7.37f
* b1p: 142.3 um, 132.6 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.9960  l=129.5p  c=12.16f
* a2p: 102.2 um, 100.2 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.7157  l=86.3p  c=9.19f
* b1n: 142.3 um, 132.6 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.9960  l=129.5p  c=12.16f
* a2n: 102.2 um, 100.2 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.7157  l=86.3p  c=9.19f
* b2p: 122.9 um, 110.8 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.8601  l=108.2p  c=10.16f
* a3p: 97.8 um, 85.5 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.6843  l=81.7p  c=7.84f
* b2n: 122.9 um, 110.8 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.8601  l=108.2p  c=10.16f
* a3n: 97.8 um, 85.5 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.6843  l=81.7p  c=7.84f
* b3p: 154.9 um, 109.4 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=1.0846  l=143.6p  c=10.03f
* a4p: 89.4 um, 65.8 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.6257  l=73.1p  c=6.03f
* b3n: 154.9 um, 109.4 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=1.0846  l=143.6p  c=10.03f
* a4n: 89.4 um, 65.8 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.6257  l=73.1p  c=6.03f
* b4p: 193.8 um, 138.1 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.3568  l=188.3p  c=12.66f
* a5p: 138.8 um, 112.0 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.9718  l=125.6p  c=10.27f
* b4n: 193.8 um, 138.1 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.3568  l=188.3p  c=12.66f
* a5n: 138.8 um, 112.0 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.9718  l=125.6p  c=10.27f
* b5p: 123.7 um, 92.0 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.8658  l=109.1p  c=8.44f
* a6p: 127.7 um, 100.8 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.8937  l=113.4p  c=9.25f
* b5n: 123.7 um, 92.0 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.8658  l=109.1p  c=8.44f
* a6n: 127.7 um, 100.8 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.8937  l=113.4p  c=9.25f
* b6p: 132.9 um, 101.2 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.9302  l=119.1p  c=9.28f
* b6n: 132.9 um, 101.2 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.9302  l=119.1p  c=9.28f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_core
