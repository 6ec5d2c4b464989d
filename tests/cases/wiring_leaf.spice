.subckt att_pi8 inp inn outp outn ctl ctlb vss
XRsp inp mp vss rppd w=5u l=2u m=1 b=0
XRtp mp outp vss rsil w=2u l=0.5u m=1 b=0
xsp inp outp ctlb vss swstack w=5u ng=2
XRpap inp xap vss rppd w=5u l=2u m=1 b=0
XCpap inp xap cap_cmim w=5e-6 l=5e-6 m=1
xpap xap vss ctl vss swstack w=5u ng=2
XRdcp inp vss vss rppd w=0.5u l=30u m=1 b=0
XRsn inn mn vss rppd w=5u l=2u m=1 b=0
XRtn mn outn vss rsil w=2u l=0.5u m=1 b=0
xsn inn outn ctlb vss swstack w=5u ng=2
XRpan inn xan vss rppd w=5u l=2u m=1 b=0
XCpan inn xan cap_cmim w=5e-6 l=5e-6 m=1
xpan xan vss ctl vss swstack w=5u ng=2
XRdcn inn vss vss rppd w=0.5u l=30u m=1 b=0
.ends
