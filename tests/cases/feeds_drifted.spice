* the same core's feeds in a netlist that was not updated after a redraw
xfa0p   a0p    a0p_cell   vss  feed  r=0.5320  l=81.7p  c=6.73f
xfb1p   b1p_cell   b1p    vss  feed  r=0.5000  l=91.2p  c=6.50f
xfa2p   a2p    a2p_cell   vss  feed  r=0.6000  l=67.8p  c=5.10f
