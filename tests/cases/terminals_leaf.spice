.subckt att_pi8 inp inn outp outn ctl ctlb vss
xsp inp outp ctlb vss swstack w=5u ng=2
xpap xap vss ctl vss swstack w=5u ng=2
xsn inn outn ctlb vss swstack w=5u ng=2
xpan xan vss ctl vss swstack w=5u ng=2
.ends
