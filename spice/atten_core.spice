* ---------------------------------------------------------------------------
* atten_core.spice  seven-cell differential attenuator line
* ---------------------------------------------------------------------------
* Wanted inductance a side of each line section, line and coil together.
* The layout script spaces the cells from these values and writes the feed
* lines, the coils and the cells' instance below. A .param series_<cell>
* (series_pi8, series_t4) would draw a line of that inductance in the
* cell's series arm, which the sign-off cannot take yet (design notes 6.28).
.param section_l0=170p section_l1=320p section_l2=320p section_l3=320p
+ section_l4=320p section_l5=320p section_l6=320p section_l7=190p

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
* a0p: 183.9 um, 149.6 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.9653  l=170.0p  c=14.56f
* a0n: 183.9 um, 149.6 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.9653  l=170.0p  c=14.56f
* b0p: 136.3 um, 79.3 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.7157  l=117.9p  c=7.73f
* a1p: 82.0 um, 64.9 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.4304  l=62.7p  c=6.32f
* b0n: 136.3 um, 79.3 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.7157  l=117.9p  c=7.73f
* a1n: 82.0 um, 64.9 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.4304  l=62.7p  c=6.32f
* b1p: 155.2 um, 105.0 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.8149  l=138.3p  c=10.23f
* a2p: 68.6 um, 46.0 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.3600  l=50.0p  c=4.48f
* b1n: 155.2 um, 105.0 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.8149  l=138.3p  c=10.23f
* a2n: 68.6 um, 46.0 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.3600  l=50.0p  c=4.48f
* b2p: 154.2 um, 122.7 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.8097  l=137.2p  c=11.95f
* a3p: 61.7 um, 46.5 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.3239  l=43.8p  c=4.53f
* b2n: 154.2 um, 122.7 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.8097  l=137.2p  c=11.95f
* a3n: 61.7 um, 46.5 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.3239  l=43.8p  c=4.53f
* b3p: 200.1 um, 108.5 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=1.0504  l=188.3p  c=10.56f
* a4p: 71.0 um, 44.3 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.3729  l=52.3p  c=4.31f
* b3n: 200.1 um, 108.5 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=1.0504  l=188.3p  c=10.56f
* a4n: 71.0 um, 44.3 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.3729  l=52.3p  c=4.31f
* b4p: 223.4 um, 134.6 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.1730  l=230.6p  c=13.10f
* a5p: 92.4 um, 58.1 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.4853  l=95.4p  c=5.66f
* b4n: 223.4 um, 134.6 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.1730  l=230.6p  c=13.10f
* a5n: 92.4 um, 58.1 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.4853  l=95.4p  c=5.66f
* b5p: 136.3 um, 79.4 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.7157  l=117.9p  c=7.73f
* a6p: 122.5 um, 88.2 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.6429  l=103.4p  c=8.58f
* b5n: 136.3 um, 79.4 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.7157  l=117.9p  c=7.73f
* a6n: 122.5 um, 88.2 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.6429  l=103.4p  c=8.58f
* b6p: 142.5 um, 85.5 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.7482  l=124.6p  c=8.33f
* b6n: 142.5 um, 85.5 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.7482  l=124.6p  c=8.33f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_fed

.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side, where a section needs more than its line
* carries; elsewhere the feeds of the two cells meet (build/layout/feed_lines.spice)
xl1p  b0p   a1p   coil  l=139.3p
xl1n  b0n   a1n   coil  l=139.3p
xl2p  b1p   a2p   coil  l=131.7p
xl2n  b1n   a2n   coil  l=131.7p
xl3p  b2p   a3p   coil  l=139.0p
xl3n  b2n   a3n   coil  l=139.0p
xl4p  b3p   a4p   coil  l=79.3p
xl4n  b3n   a4n   coil  l=79.3p
xl6p  b5p   a6p   coil  l=98.7p
xl6n  b5n   a6n   coil  l=98.7p
xl7p  b6p   outp  coil  l=65.4p
xl7n  b6n   outn  coil  l=65.4p

* cells and feeds
xfed  inp inn b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n b4p b4n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
