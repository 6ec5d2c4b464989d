* ---------------------------------------------------------------------------
* coil.spice  lumped Q = 12 coil for the line and the amplifier
* ---------------------------------------------------------------------------
* The kit has no inductor model. Series loss is set for Q = 12 at 27 GHz.
.subckt coil p n l=250p
lcoil  p  mid  {l}
rcoil  mid  n  {2*3.14159265*27e9*l/12}
.ends coil
