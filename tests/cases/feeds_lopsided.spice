* feed lines of a core whose output coils lie one above the p half and one below the n half
xfb6p   b6p_cell   b6p    vss  feed  r=0.7157  l=117.9p  c=7.73f
xfb6n   b6n_cell   b6n    vss  feed  r=0.5268  l=80.7p  c=4.22f
xfa0p   a0p    a0p_cell   vss  feed  r=0.5428  l=83.8p  c=6.73f
xfa0n   a0n    a0n_cell   vss  feed  r=0.5542  l=86.0p  c=6.94f
