fenstep drive: ronbias rail under seven switch drivers
* -----------------------------------------------------------------------------
* drive.sp  drive rail, switch drivers and switch on-resistance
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
xrs  far vsense 0 rsil w=2u l=6u m=1 b=0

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
* Control pins, 50 ohm sources with 50 ps edges
* -----------------------------------------------------------------------------
* All seven toggle at 10 ns and 60 ns, then b1 alone at 110 ns and 150 ns.
vall ball 0 pwl(0 0 10n 0 10.05n {vdd} 60n {vdd} 60.05n 0)
vone bone 0 pwl(0 0 10n 0 10.05n {vdd} 60n {vdd} 60.05n 0 110n 0 110.05n {vdd} 150n {vdd} 150.05n 0)
rg1  bone b1 50
rg2  ball b2 50
rg3  ball b3 50
rg4  ball b4 50
rg5  ball b5 50
rg6  ball b6 50
rg7  ball b7 50

* -----------------------------------------------------------------------------
* On-resistance probes
* -----------------------------------------------------------------------------
* switch device of the cells' geometry, gate on a ctl pin held high
xsw  drain ctl7 0 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1
vds  drain 0 0.01

* sheet resistance as R * w / l of a 2 um x 20 um rppd
xrsh sheet 0 0 rppd w=2u l=20u m=1 b=0
vsh  sheet 0 1

.control
tran 5p 190n

meas tran vdrv_v   find v(vdrv) at=55n
meas tran ids_on   find i(vds) at=55n
meas tran ish      find i(vsh) at=55n
meas tran ivdd     avg i(vdd) from=40n to=55n
meas tran vsupply  find v(vdd) at=55n
meas tran vhigh    find v(ctl1) at=140n
meas tran trise    trig v(ctl1) val='0.1*vhigh' rise=2 targ v(ctl1) val='0.9*vhigh' rise=2
meas tran tfall    trig v(ctl1) val='0.9*vhigh' fall=2 targ v(ctl1) val='0.1*vhigh' fall=2

* Ron*W / Rsheet held to 3.43 um
let rsheet         = -1/ish*2/20
let ron_w          = -0.01/ids_on*10
let ron_error_pct  = 100*(ron_w/(3.43*rsheet)-1)
let drv_rise_ps    = trise*1e12
let drv_fall_ps    = tfall*1e12
let ronbias_power_mw = -ivdd*vsupply*1e3
print ron_error_pct drv_rise_ps drv_fall_ps ronbias_power_mw

wrdata rail.txt v(far)
.endc
.end
