* ---------------------------------------------------------------------------
* atten_core.spice  seven-cell differential attenuator line
* ---------------------------------------------------------------------------
* Wanted inductance a side of each line section, line and coil together.
* The layout script spaces the cells from these values and writes the feed
* lines, the coils and the cells' instance below.
.param section_l0=167p section_l1=168p section_l2=185p section_l3=184p
+ section_l4=230p section_l5=331p section_l6=191p section_l7=179p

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
* a0p: 181.2 um, 146.9 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.9512  l=167.0p  c=14.30f
* a0n: 181.2 um, 146.9 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.9512  l=167.0p  c=14.30f
* b0p: 118.2 um, 61.2 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.6206  l=109.1p  c=5.96f
* a1p: 63.9 um, 46.8 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.3354  l=58.9p  c=4.56f
* b0n: 118.2 um, 61.2 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.6206  l=109.1p  c=5.96f
* a1n: 63.9 um, 46.8 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.3354  l=58.9p  c=4.56f
* b1p: 141.9 um, 91.7 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.7449  l=133.1p  c=8.93f
* a2p: 55.3 um, 32.7 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.2901  l=51.8p  c=3.18f
* b1n: 141.9 um, 91.7 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.7449  l=133.1p  c=8.93f
* a2n: 55.3 um, 32.7 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.2901  l=51.8p  c=3.18f
* b2p: 144.4 um, 112.9 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.7581  l=135.4p  c=10.99f
* a3p: 51.9 um, 36.7 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.2723  l=48.6p  c=3.57f
* b2n: 144.4 um, 112.9 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.7581  l=135.4p  c=10.99f
* a3n: 51.9 um, 36.7 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.2723  l=48.6p  c=3.57f
* b3p: 182.6 um, 91.0 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.9584  l=177.9p  c=8.86f
* a4p: 53.5 um, 26.8 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.2810  l=52.1p  c=2.61f
* b3n: 182.6 um, 91.0 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.9584  l=177.9p  c=8.86f
* a4n: 53.5 um, 26.8 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.2810  l=52.1p  c=2.61f
* b4p: 225.4 um, 136.6 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.1836  l=233.3p  c=13.30f
* a5p: 94.4 um, 60.1 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.4958  l=97.7p  c=5.86f
* b4n: 225.4 um, 136.6 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.1836  l=233.3p  c=13.30f
* a5n: 94.4 um, 60.1 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.4958  l=97.7p  c=5.86f
* b5p: 108.2 um, 51.2 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.5680  l=102.1p  c=4.99f
* a6p: 94.3 um, 60.0 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.4953  l=89.0p  c=5.85f
* b5n: 108.2 um, 51.2 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.5680  l=102.1p  c=4.99f
* a6n: 94.3 um, 60.0 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.4953  l=89.0p  c=5.85f
* b6p: 191.8 um, 134.9 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=1.0072  l=179.0p  c=13.13f
* b6n: 191.8 um, 134.9 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=1.0072  l=179.0p  c=13.13f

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
