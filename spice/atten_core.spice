* ---------------------------------------------------------------------------
* atten_core.spice  seven-cell differential attenuator line
* ---------------------------------------------------------------------------
* Wanted inductance a side of each line section, line and coil together.
* The layout script spaces the cells from these values and writes the feed
* lines, the coils and the cells' instance below.
.param section_l0=167p section_l1=241p section_l2=156p section_l3=235p
+ section_l4=216p section_l5=324p section_l6=274p section_l7=167p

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
* a0p: 181.2 um, 145.1 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.9512  l=167.0p  c=14.13f
* a0n: 181.2 um, 145.1 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.9512  l=167.0p  c=14.13f
* b0p: 148.1 um, 94.8 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.7776  l=145.5p  c=9.23f
* a1p: 97.3 um, 71.2 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.5108  l=95.5p  c=6.94f
* b0n: 148.1 um, 94.8 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.7776  l=145.5p  c=9.23f
* a1n: 97.3 um, 71.2 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.5108  l=95.5p  c=6.94f
* b1p: 128.0 um, 77.8 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.6720  l=116.6p  c=7.57f
* a2p: 43.3 um, 20.6 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.2274  l=39.4p  c=2.00f
* b1n: 128.0 um, 77.8 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.6720  l=116.6p  c=7.57f
* a2n: 43.3 um, 20.6 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.2274  l=39.4p  c=2.00f
* b2p: 166.4 um, 135.0 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.8739  l=162.8p  c=13.14f
* a3p: 73.9 um, 55.6 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.3879  l=72.2p  c=5.42f
* b2n: 166.4 um, 135.0 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.8739  l=162.8p  c=13.14f
* a3n: 73.9 um, 55.6 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.3879  l=72.2p  c=5.42f
* b3p: 176.5 um, 84.9 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.9267  l=170.1p  c=8.26f
* a4p: 47.6 um, 18.8 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.2498  l=45.9p  c=1.83f
* b3n: 176.5 um, 84.9 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.9267  l=170.1p  c=8.26f
* a4n: 47.6 um, 18.8 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.2498  l=45.9p  c=1.83f
* b4p: 222.9 um, 134.4 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.1703  l=229.9p  c=13.09f
* a5p: 91.5 um, 55.4 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.4803  l=94.4p  c=5.40f
* b4n: 222.9 um, 134.4 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.1703  l=229.9p  c=13.09f
* a5n: 91.5 um, 55.4 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.4803  l=94.4p  c=5.40f
* b5p: 142.1 um, 88.7 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.7459  l=142.5p  c=8.64f
* a6p: 131.0 um, 95.0 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.6879  l=131.5p  c=9.25f
* b5n: 142.1 um, 88.7 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.7459  l=142.5p  c=8.64f
* a6n: 131.0 um, 95.0 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.6879  l=131.5p  c=9.25f
* b6p: 181.2 um, 127.8 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.9512  l=167.0p  c=12.45f
* b6n: 181.2 um, 127.8 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.9512  l=167.0p  c=12.45f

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
xfed  inp inn b0p b0n b0p b0n b1p b1n b1p b1n b2p b2n b2p b2n b3p b3n
+ b3p b3n b4p b4n b4p b4n b5p b5n b5p b5n outp outn
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
