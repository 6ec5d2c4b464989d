* ---------------------------------------------------------------------------
* atten_core.spice  seven-cell differential attenuator line
* ---------------------------------------------------------------------------
* Wanted inductance a side of each line section, line and coil together.
* The layout script spaces the cells from these values and writes the feed
* lines, the coils and the cells' instance below.
.param section_l0=179p section_l1=241p section_l2=156p section_l3=238p
+ section_l4=206p section_l5=323p section_l6=274p section_l7=175p

* Feed line from a cell port to its coil, as an estimate until the coils are
* drawn. Half the undrawn part's capacitance sits at each end, and the
* resistance is the kit's wiring model, which follows temperature.
.subckt feed a b vss r=0.01 l=1p c=1f
ca   a    vss  {c/2}
lf   a    mid  {l}
xrf  mid  b    Rparasitic R={r}
cb   b    vss  {c/2}
.ends feed

* drawn cells with their feed lines, every coil terminal a port
.subckt atten_fed a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* feed lines, estimated from the drawn core by layout/atten_cells.tcl
* (build/layout/feed_lines.spice): r at wcs, l of the whole length (a share
* by length of the line where a section has no coil footprint), c of the
* undrawn part only, since the drawn track is in the extraction
* a0p: 128.6 um, 92.5 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.6752  l=109.8p  c=9.01f
* a0n: 128.6 um, 92.5 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.6752  l=109.8p  c=9.01f
* b0p: 148.2 um, 94.7 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.7779  l=145.5p  c=9.22f
* a1p: 97.3 um, 71.2 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.5106  l=95.5p  c=6.93f
* b0n: 148.2 um, 94.7 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.7779  l=145.5p  c=9.22f
* a1n: 97.3 um, 71.2 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.5106  l=95.5p  c=6.93f
* b1p: 127.9 um, 77.7 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.6716  l=116.5p  c=7.56f
* a2p: 43.4 um, 20.6 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.2278  l=39.5p  c=2.01f
* b1n: 127.9 um, 77.7 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.6716  l=116.5p  c=7.56f
* a2n: 43.4 um, 20.6 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.2278  l=39.5p  c=2.01f
* b2p: 167.7 um, 136.3 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.8806  l=164.4p  c=13.27f
* a3p: 75.2 um, 56.9 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.3946  l=73.6p  c=5.54f
* b2n: 167.7 um, 136.3 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.8806  l=164.4p  c=13.27f
* a3n: 75.2 um, 56.9 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.3946  l=73.6p  c=5.54f
* b3p: 176.1 um, 84.4 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.9243  l=169.6p  c=8.22f
* a4p: 47.2 um, 18.4 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.2479  l=45.5p  c=1.79f
* b3n: 176.1 um, 84.4 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.9243  l=169.6p  c=8.22f
* a4n: 47.2 um, 18.4 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.2479  l=45.5p  c=1.79f
* b4p: 223.1 um, 134.4 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.1713  l=230.1p  c=13.09f
* a5p: 91.5 um, 55.4 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.4805  l=94.4p  c=5.40f
* b4n: 223.1 um, 134.4 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.1713  l=230.1p  c=13.09f
* a5n: 91.5 um, 55.4 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.4805  l=94.4p  c=5.40f
* b5p: 142.1 um, 88.7 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.7461  l=142.6p  c=8.63f
* a6p: 131.0 um, 94.9 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.6878  l=131.4p  c=9.24f
* b5n: 142.1 um, 88.7 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.7461  l=142.6p  c=8.63f
* a6n: 131.0 um, 94.9 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.6878  l=131.4p  c=9.24f
* b6p: 188.3 um, 134.9 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.9886  l=175.0p  c=13.13f
* b6n: 188.3 um, 134.9 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.9886  l=175.0p  c=13.13f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_fed

.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side, where a section needs more than its line
* carries; elsewhere the feeds of the two cells meet (build/layout/feed_lines.spice)

* cells and feeds
xl0p  inp   a0p   coil  l=69.2p
xl0n  inn   a0n   coil  l=69.2p

xfed  a0p a0n b0p b0n b0p b0n b1p b1n b1p b1n b2p b2n b2p b2n b3p b3n
+ b3p b3n b4p b4n b4p b4n b5p b5n b5p b5n outp outn
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
