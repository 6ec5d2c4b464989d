fenstep loop: drive-rail loop gain, Tian's method at the Kelvin sense
* -----------------------------------------------------------------------------
* loop.sp  drive-rail regulator loop gain and phase margin
* -----------------------------------------------------------------------------

* -----------------------------------------------------------------------------
* Supply and bias
* -----------------------------------------------------------------------------
vdd  vdd 0 {vdd}
* ib from the amplifier bias block, on a supply of its own so that power
* counts the regulator alone
vddb vddb 0 {vdd}
iref vddb iref 0.5m
xdab iref vb ib vddb 0 da_bias

* -----------------------------------------------------------------------------
* Regulator and rail
* -----------------------------------------------------------------------------
xrb  ib vdrv vsense vdd 0 ronbias

* rail estimate, three segments of 11 ohm and 100 fF
xrw1 vdrv rail1 0 rsil w=2u l=2u m=1 b=0
xrw2 rail1 rail2 0 rsil w=2u l=2u m=1 b=0
xrw3 rail2 far 0 rsil w=2u l=2u m=1 b=0
xcw1 rail1 0 cap_cmim w=8u l=8u m=1
xcw2 rail2 0 cap_cmim w=8u l=8u m=1
xcw3 far 0 cap_cmim w=8u l=8u m=1

* Kelvin sense back from the far end, 25 ohm
xrs  far sense 0 rsil w=2u l=6u m=1 b=0

* -----------------------------------------------------------------------------
* Drivers (b5 drives two cells through two drivers)
* -----------------------------------------------------------------------------
xd1  b1 ctl1 ctlb1 rail1 0 swdrv
xd2  b2 ctl2 ctlb2 rail1 0 swdrv
xd3  b3 ctl3 ctlb3 rail1 0 swdrv
xd4  b4 ctl4 ctlb4 rail2 0 swdrv
xd5  b5 ctl5 ctlb5 rail2 0 swdrv
xd6  b6 ctl6 ctlb6 far   0 swdrv
xd7  b7 ctl7 ctlb7 far   0 swdrv

* Load of one ctl or ctlb pin until the cells are placed: 20 fF of wire and
* eight gate branches of 20 kohm (rppd) into 80 fF of switch gate each.
.subckt gateload pin vss
xwire pin vss cap_cmim w=3.65u l=3.65u m=1
xbias pin gate vss rppd w=0.5u l=38.4u m=8 b=0
xgate gate vss cap_cmim w=7.3u l=7.3u m=8
.ends

xl1  ctl1 0 gateload
xl2  ctl2 0 gateload
xl3  ctl3 0 gateload
xl4  ctl4 0 gateload
xl5  ctl5 0 gateload
xl6  ctl6 0 gateload
xl7  ctl7 0 gateload
xlb1 ctlb1 0 gateload
xlb2 ctlb2 0 gateload
xlb3 ctlb3 0 gateload
xlb4 ctlb4 0 gateload
xlb5 ctlb5 0 gateload
xlb6 ctlb6 0 gateload
xlb7 ctlb7 0 gateload

* -----------------------------------------------------------------------------
* Control pins, static and mixed
* -----------------------------------------------------------------------------
vb1  b1 0 0
vb2  b2 0 {vdd}
vb3  b3 0 0
vb4  b4 0 {vdd}
vb5  b5 0 0
vb6  b6 0 {vdd}
vb7  b7 0 0

* -----------------------------------------------------------------------------
* Loop break between the sense line and the vsense pin
* -----------------------------------------------------------------------------
* vprobe and iprobe take turns as the AC source, vsense is the loop input.
vprobe vsense sense dc 0 ac 1
iprobe 0 sense dc 0 ac 0

.control
op
print v(vdrv) v(vsense) v(xrb.vsw)-v(xrb.vres)

ac dec 40 10 10g
wrdata loop_voltage.txt v(sense) v(vsense)

alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 40 10 10g
wrdata loop_current.txt i(vprobe)
.endc
.end
