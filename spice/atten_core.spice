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
* a0p: 101.3 um, 69.1 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.5320  l=81.7p  c=6.73f
* a0n: 101.2 um, 69.0 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.5315  l=81.6p  c=6.72f
* b0p: 132.3 um, 77.6 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.6948  l=113.7p  c=7.56f
* a1p: 76.1 um, 59.0 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.3996  l=57.1p  c=5.75f
* b0n: 98.6 um, 43.9 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.5178  l=79.0p  c=4.28f
* a1n: 80.6 um, 63.5 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.4230  l=61.3p  c=6.18f
* b1p: 118.8 um, 68.6 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.6238  l=111.0p  c=6.68f
* a2p: 74.2 um, 51.6 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.3897  l=69.3p  c=5.03f
* b1n: 121.3 um, 71.1 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.6367  l=113.9p  c=6.92f
* a2n: 76.7 um, 54.1 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.4026  l=72.0p  c=5.27f
* b2p: 133.5 um, 102.3 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.7008  l=125.2p  c=9.96f
* a3p: 63.4 um, 48.3 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.3330  l=59.5p  c=4.70f
* b2n: 130.1 um, 98.9 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.6833  l=121.2p  c=9.63f
* a3n: 60.1 um, 44.9 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.3154  l=56.0p  c=4.37f
* b3p: 175.0 um, 83.4 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.9189  l=171.0p  c=8.12f
* a4p: 64.0 um, 37.3 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.3362  l=62.6p  c=3.63f
* b3n: 175.9 um, 84.4 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.9237  l=172.1p  c=8.21f
* a4n: 65.0 um, 38.2 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.3411  l=63.6p  c=3.72f
* b4p: 226.3 um, 135.3 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.1879  l=233.8p  c=13.18f
* a5p: 91.2 um, 58.9 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.4786  l=94.2p  c=5.74f
* b4n: 226.5 um, 135.6 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.1892  l=234.1p  c=13.20f
* a5n: 91.4 um, 59.2 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.4799  l=94.5p  c=5.76f
* b5p: 131.8 um, 77.1 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.6918  l=113.1p  c=7.50f
* a6p: 101.3 um, 69.1 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.5320  l=81.7p  c=6.73f
* b5n: 98.1 um, 43.4 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.5149  l=78.5p  c=4.22f
* a6n: 101.2 um, 69.0 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.5315  l=81.6p  c=6.72f
* b6p: 131.8 um, 77.1 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.6918  l=113.1p  c=7.50f
* b6n: 98.1 um, 43.4 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.5149  l=78.5p  c=4.22f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_fed

.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side; sections 2 to 5 have no coil drawn, the line
* between their cells carries the section (feed elements)
xl0p  inp   a0p   coil  l=220p
xl0n  inn   a0n   coil  l=220p
xl1p  b0p   a1p   coil  l=328p
xl1n  b0n   a1n   coil  l=328p
xl2p  b1p   a2p   coil  l=1p
xl2n  b1n   a2n   coil  l=1p
xl3p  b2p   a3p   coil  l=1p
xl3n  b2n   a3n   coil  l=1p
xl4p  b3p   a4p   coil  l=1p
xl4n  b3n   a4n   coil  l=1p
xl5p  b4p   a5p   coil  l=1p
xl5n  b4n   a5n   coil  l=1p
xl6p  b5p   a6p   coil  l=491p
xl6n  b5n   a6n   coil  l=491p
xl7p  b6p   outp  coil  l=186p
xl7n  b6n   outn  coil  l=186p

* cells and feeds
xfed  a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
