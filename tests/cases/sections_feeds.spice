* ---------------------------------------------------------------------------
* sections_feeds.spice  feed lines of two cell ports, one of them one-sided
* ---------------------------------------------------------------------------
xfa0p   a0p    a0p_cell   vss  feed  r=0.50  l=80.0p  c=6.00f
xfa0n   a0n    a0n_cell   vss  feed  r=0.30  l=60.0p  c=4.00f
xfb0p   b0p_cell   b0p    vss  feed  r=0.20  l=40.0p  c=2.00f
