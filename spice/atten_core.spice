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
* a0p: 129.0 um, 96.7 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.6770  l=110.2p  c=9.42f
* a0n: 129.0 um, 96.7 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.6770  l=110.2p  c=9.42f
* b0p: 130.5 um, 93.4 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.6849  l=111.8p  c=9.09f
* a1p: 111.2 um, 94.1 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.5839  l=91.8p  c=9.17f
* b0n: 130.5 um, 93.4 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.6849  l=111.8p  c=9.09f
* a1n: 111.2 um, 94.1 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.5839  l=91.8p  c=9.17f
* b1p: 149.0 um, 113.5 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.7820  l=131.5p  c=11.05f
* a2p: 123.3 um, 100.7 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.6476  l=104.3p  c=9.81f
* b1n: 149.0 um, 113.5 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.7820  l=131.5p  c=11.05f
* a2n: 123.3 um, 100.7 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.6476  l=104.3p  c=9.81f
* b2p: 142.6 um, 111.3 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.7485  l=124.6p  c=10.84f
* a3p: 107.8 um, 92.6 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.5657  l=88.2p  c=9.02f
* b2n: 142.6 um, 111.3 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.7485  l=124.6p  c=10.84f
* a3n: 107.8 um, 92.6 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.5657  l=88.2p  c=9.02f
* b3p: 158.3 um, 102.1 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.8310  l=141.7p  c=9.94f
* a4p: 100.2 um, 73.6 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.5260  l=80.6p  c=7.16f
* b3n: 158.3 um, 102.1 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.8310  l=141.7p  c=9.94f
* a4n: 100.2 um, 73.6 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.5260  l=80.6p  c=7.16f
* b4p: 197.4 um, 138.6 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.0366  l=185.3p  c=13.49f
* a5p: 144.7 um, 112.5 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.7599  l=126.9p  c=10.95f
* b4n: 197.4 um, 138.6 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.0366  l=185.3p  c=13.49f
* a5n: 144.7 um, 112.5 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.7599  l=126.9p  c=10.95f
* b5p: 129.6 um, 92.5 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.6803  l=110.8p  c=9.01f
* a6p: 133.6 um, 101.3 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.7013  l=115.0p  c=9.87f
* b5n: 129.6 um, 92.5 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.6803  l=110.8p  c=9.01f
* a6n: 133.6 um, 101.3 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.7013  l=115.0p  c=9.87f
* b6p: 138.8 um, 101.7 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.7286  l=120.6p  c=9.90f
* b6n: 138.8 um, 101.7 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.7286  l=120.6p  c=9.90f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_core
