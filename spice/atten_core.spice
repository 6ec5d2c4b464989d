* ---------------------------------------------------------------------------
* atten_core.spice  seven-cell differential attenuator line
* ---------------------------------------------------------------------------
* Wanted inductance a side of each line section, line and coil together.
* The layout script spaces the cells from these values and writes the feed
* lines, the coils and the cells' instance below.
.param section_l0=287p section_l1=364p section_l2=210p section_l3=209p
+ section_l4=312p section_l5=418p section_l6=418p section_l7=272p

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
* a0p: 138.5 um, 111.3 um of it undrawn
xfa0p   a0p    a0p_cell   vss  feed  r=0.7270  l=120.2p  c=10.84f
* a0n: 138.5 um, 111.3 um of it undrawn
xfa0n   a0n    a0n_cell   vss  feed  r=0.7270  l=120.2p  c=10.84f
* b0p: 172.3 um, 79.9 um of it undrawn
xfb0p   b0p_cell   b0p    vss  feed  r=0.9047  l=157.1p  c=7.78f
* a1p: 74.1 um, 62.2 um of it undrawn
xfa1p   a1p    a1p_cell   vss  feed  r=0.3892  l=55.2p  c=6.05f
* b0n: 172.3 um, 79.9 um of it undrawn
xfb0n   b0n_cell   b0n    vss  feed  r=0.9047  l=157.1p  c=7.78f
* a1n: 74.1 um, 62.2 um of it undrawn
xfa1n   a1n    a1n_cell   vss  feed  r=0.3892  l=55.2p  c=6.05f
* b1p: 187.0 um, 105.5 um of it undrawn
xfb1p   b1p_cell   b1p    vss  feed  r=0.9819  l=181.1p  c=10.27f
* a2p: 42.0 um, 19.4 um of it undrawn
xfa2p   a2p    a2p_cell   vss  feed  r=0.2204  l=40.7p  c=1.89f
* b1n: 187.0 um, 105.5 um of it undrawn
xfb1n   b1n_cell   b1n    vss  feed  r=0.9819  l=181.1p  c=10.27f
* a2n: 42.0 um, 19.4 um of it undrawn
xfa2n   a2n    a2n_cell   vss  feed  r=0.2204  l=40.7p  c=1.89f
* b2p: 144.8 um, 113.3 um of it undrawn
xfb2p   b2p_cell   b2p    vss  feed  r=0.7601  l=138.8p  c=11.03f
* a3p: 73.3 um, 56.1 um of it undrawn
xfa3p   a3p    a3p_cell   vss  feed  r=0.3847  l=70.2p  c=5.46f
* b2n: 144.8 um, 113.3 um of it undrawn
xfb2n   b2n_cell   b2n    vss  feed  r=0.7601  l=138.8p  c=11.03f
* a3n: 73.3 um, 56.1 um of it undrawn
xfa3n   a3n    a3n_cell   vss  feed  r=0.3847  l=70.2p  c=5.46f
* b3p: 162.8 um, 96.7 um of it undrawn
xfb3p   b3p_cell   b3p    vss  feed  r=0.8546  l=146.6p  c=9.42f
* a4p: 73.1 um, 44.3 um of it undrawn
xfa4p   a4p    a4p_cell   vss  feed  r=0.3836  l=54.2p  c=4.31f
* b3n: 162.8 um, 96.7 um of it undrawn
xfb3n   b3n_cell   b3n    vss  feed  r=0.8546  l=146.6p  c=9.42f
* a4n: 73.1 um, 44.3 um of it undrawn
xfa4n   a4n    a4n_cell   vss  feed  r=0.3836  l=54.2p  c=4.31f
* b4p: 192.4 um, 125.5 um of it undrawn
xfb4p   b4p_cell   b4p    vss  feed  r=1.0101  l=179.6p  c=12.22f
* a5p: 113.0 um, 85.8 um of it undrawn
xfa5p   a5p    a5p_cell   vss  feed  r=0.5934  l=93.6p  c=8.36f
* b4n: 192.4 um, 125.5 um of it undrawn
xfb4n   b4n_cell   b4n    vss  feed  r=1.0101  l=179.6p  c=12.22f
* a5n: 113.0 um, 85.8 um of it undrawn
xfa5n   a5n    a5n_cell   vss  feed  r=0.5934  l=93.6p  c=8.36f
* b5p: 172.3 um, 79.9 um of it undrawn
xfb5p   b5p_cell   b5p    vss  feed  r=0.9047  l=157.1p  c=7.78f
* a6p: 115.4 um, 88.2 um of it undrawn
xfa6p   a6p    a6p_cell   vss  feed  r=0.6056  l=96.0p  c=8.59f
* b5n: 172.3 um, 79.9 um of it undrawn
xfb5n   b5n_cell   b5n    vss  feed  r=0.9047  l=157.1p  c=7.78f
* a6n: 115.4 um, 88.2 um of it undrawn
xfa6n   a6n    a6n_cell   vss  feed  r=0.6056  l=96.0p  c=8.59f
* b6p: 185.6 um, 93.1 um of it undrawn
xfb6p   b6p_cell   b6p    vss  feed  r=0.9742  l=171.9p  c=9.06f
* b6n: 185.6 um, 93.1 um of it undrawn
xfb6n   b6n_cell   b6n    vss  feed  r=0.9742  l=171.9p  c=9.06f

* drawn cells, every coil terminal a port
xcells  a0p_cell a0n_cell b0p_cell b0n_cell a1p_cell a1n_cell b1p_cell b1n_cell a2p_cell a2n_cell b2p_cell b2n_cell a3p_cell a3n_cell b3p_cell b3n_cell
+ a4p_cell a4n_cell b4p_cell b4n_cell a5p_cell a5n_cell b5p_cell b5n_cell a6p_cell a6n_cell b6p_cell b6n_cell
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_cells

.ends atten_fed

.subckt atten_core inp inn outp outn ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6
+ ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss

* line coils, one a side, where a section needs more than its line
* carries; elsewhere the feeds of the two cells meet (build/layout/feed_lines.spice)
xl0p  inp   a0p   coil  l=166.8p
xl0n  inn   a0n   coil  l=166.8p
xl1p  b0p   a1p   coil  l=151.7p
xl1n  b0n   a1n   coil  l=151.7p
xl4p  b3p   a4p   coil  l=111.2p
xl4n  b3n   a4n   coil  l=111.2p
xl5p  b4p   a5p   coil  l=144.8p
xl5n  b4n   a5n   coil  l=144.8p
xl6p  b5p   a6p   coil  l=164.9p
xl6n  b5n   a6n   coil  l=164.9p
xl7p  b6p   outp  coil  l=100.1p
xl7n  b6n   outn  coil  l=100.1p

* cells and feeds
xfed  a0p a0n b0p b0n a1p a1n b1p b1n b1p b1n b2p b2n b2p b2n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
+ ctl0 ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctlb0 ctlb1 ctlb2 ctlb3 ctlb4 ctlb5 ctlb6 vss  atten_fed

.ends atten_core
