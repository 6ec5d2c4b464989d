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
* a0p: 128.5 um, 96.2 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.8992  l=114.3p  c=8.82f
* a0n: 128.5 um, 96.2 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.8992  l=114.3p  c=8.82f
* b0p: 130.0 um, 92.9 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.9098  l=115.9p  c=8.52f
* a1p: 110.7 um, 93.6 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.7751  l=95.2p  c=8.59f
* b0n: 130.0 um, 92.9 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.9098  l=115.9p  c=8.52f
* a1n: 110.7 um, 93.6 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.7751  l=95.2p  c=8.59f
* b1p: 148.5 um, 113.0 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=1.0392  l=136.3p  c=10.37f
* a2p: 122.8 um, 100.2 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.8599  l=108.2p  c=9.19f
* b1n: 148.5 um, 113.0 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=1.0392  l=136.3p  c=10.37f
* a2n: 122.8 um, 100.2 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.8599  l=108.2p  c=9.19f
* b2p: 142.1 um, 110.8 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.9945  l=129.2p  c=10.16f
* a3p: 107.3 um, 92.1 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.7508  l=91.6p  c=8.45f
* b2n: 142.1 um, 110.8 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.9945  l=129.2p  c=10.16f
* a3n: 107.3 um, 92.1 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.7508  l=91.6p  c=8.45f
* b3p: 157.8 um, 101.6 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=1.1046  l=146.8p  c=9.31f
* a4p: 99.7 um, 73.1 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.6978  l=83.7p  c=6.70f
* b3n: 157.8 um, 101.6 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=1.1046  l=146.8p  c=9.31f
* a4n: 99.7 um, 73.1 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.6978  l=83.7p  c=6.70f
* b4p: 196.9 um, 138.1 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.3786  l=191.9p  c=12.66f
* a5p: 144.2 um, 112.0 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=1.0096  l=131.6p  c=10.27f
* b4n: 196.9 um, 138.1 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.3786  l=191.9p  c=12.66f
* a5n: 144.2 um, 112.0 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=1.0096  l=131.6p  c=10.27f
* b5p: 129.1 um, 92.0 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.9036  l=115.0p  c=8.44f
* a6p: 133.1 um, 100.8 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.9315  l=119.3p  c=9.25f
* b5n: 129.1 um, 92.0 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.9036  l=115.0p  c=8.44f
* a6n: 133.1 um, 100.8 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.9315  l=119.3p  c=9.25f
* b6p: 138.3 um, 101.2 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.9680  l=125.0p  c=9.28f
* b6n: 138.3 um, 101.2 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.9680  l=125.0p  c=9.28f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_core
