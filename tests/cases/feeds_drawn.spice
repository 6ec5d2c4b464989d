* feed lines of a short core, as layout/atten_cells.tcl writes them
xfa0p   a0p    a0p_cell   vss  feed  r=0.5320  l=81.7p  c=6.73f
xfb1p   b1p_cell   b1p    vss  feed  r=0.5000  l=95.3p  c=6.50f
