* ---------------------------------------------------------------------------
* atten_core.spice  seven-cell differential attenuator line
* ---------------------------------------------------------------------------
* Wanted inductance a side of each line section, line and coil together.
* The layout script spaces the cells from these values and writes the feed
* lines, the coils and the cells' instance below.
.param section_l0=297p section_l1=520p section_l2=300p section_l3=200p
+ section_l4=250p section_l5=400p section_l6=594p section_l7=297p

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
* a0p: 138.1 um, 112.8 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.7252  l=119.9p  c=10.98f
* a0n: 138.1 um, 112.8 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.7252  l=119.9p  c=10.98f
* b0p: 169.6 um, 79.0 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.8903  l=154.1p  c=7.69f
* a1p: 73.2 um, 61.2 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.3844  l=54.4p  c=5.96f
* b0n: 169.6 um, 79.0 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.8903  l=154.1p  c=7.69f
* a1n: 73.2 um, 61.2 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.3844  l=54.4p  c=5.96f
* b1p: 218.1 um, 136.6 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=1.1453  l=222.1p  c=13.30f
* a2p: 76.5 um, 53.9 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.4014  l=77.9p  c=5.24f
* b1n: 218.1 um, 136.6 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=1.1453  l=222.1p  c=13.30f
* a2n: 76.5 um, 53.9 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.4014  l=77.9p  c=5.24f
* b2p: 140.9 um, 109.4 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.7396  l=134.0p  c=10.65f
* a3p: 69.4 um, 52.2 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.3642  l=66.0p  c=5.08f
* b2n: 140.9 um, 109.4 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.7396  l=134.0p  c=10.65f
* a3n: 69.4 um, 52.2 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.3642  l=66.0p  c=5.08f
* b3p: 171.4 um, 105.3 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.8997  l=169.3p  c=10.26f
* a4p: 81.7 um, 52.9 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.4287  l=80.7p  c=5.15f
* b3n: 171.4 um, 105.3 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.8997  l=169.3p  c=10.26f
* a4n: 81.7 um, 52.9 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.4287  l=80.7p  c=5.15f
* b4p: 192.4 um, 125.5 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.0101  l=179.6p  c=12.22f
* a5p: 111.2 um, 85.8 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.5838  l=91.7p  c=8.36f
* b4n: 192.4 um, 125.5 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.0101  l=179.6p  c=12.22f
* a5n: 111.2 um, 85.8 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.5838  l=91.7p  c=8.36f
* b5p: 169.6 um, 78.9 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.8903  l=154.1p  c=7.69f
* a6p: 112.6 um, 87.3 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.5913  l=93.2p  c=8.50f
* b5n: 169.6 um, 78.9 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.8903  l=154.1p  c=7.69f
* a6n: 112.6 um, 87.3 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.5913  l=93.2p  c=8.50f
* b6p: 187.3 um, 96.6 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.9831  l=173.8p  c=9.41f
* b6n: 187.3 um, 96.6 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.9831  l=173.8p  c=9.41f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_fed

.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side, where a section needs more than its line
* carries; elsewhere the feeds of the two cells meet (build/layout/feed_lines.spice)
xl0p  inp   a0p   coil  l=177.1p
xl0n  inn   a0n   coil  l=177.1p
xl1p  b0p   a1p   coil  l=311.6p
xl1n  b0n   a1n   coil  l=311.6p
xl5p  b4p   a5p   coil  l=128.6p
xl5n  b4n   a5n   coil  l=128.6p
xl6p  b5p   a6p   coil  l=346.7p
xl6n  b5n   a6n   coil  l=346.7p
xl7p  b6p   outp  coil  l=123.2p
xl7n  b6n   outn  coil  l=123.2p

* cells and feeds
xfed  a0p a0n b0p b0n a1p a1n b1p b1n b1p b1n b2p b2n b2p b2n b3p b3n
+ b3p b3n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
