fenstep ron: switch on-resistance held by the drive rail
* -----------------------------------------------------------------------------
* ron.sp  switch on-resistance against the rppd sheet
* -----------------------------------------------------------------------------

* supply, bias and regulator
vdd  vdd 0 {vdd}
iref vdd iref 0.5m
xdab iref vb ib vdd 0 da_bias
xrb  ib vdrv vdrv vdd 0 ronbias

* one driver, its ctl held high
vbit bit 0 {vdd}
xd   bit ctl ctlb vdrv 0 swdrv

* switch device of the cells' geometry
xsw  drain ctl 0 0 sg13_lv_nmos w=10u l=0.13u ng=4 m=1
vds  drain 0 0.01

* sheet resistance as R * w / l of a 2 um x 20 um rppd
xrsh sheet 0 0 rppd w=2u l=20u m=1 b=0
vsh  sheet 0 1

.control
set num_threads=1
op

* Ron*W / Rsheet held to 3.43 um
let rsheet        = -1/i(vsh)*2/20
let ron_w         = -0.01/i(vds)*10
let ron_error_pct = 100*(ron_w/(3.43*rsheet)-1)
let vdrv_v        = v(vdrv)
echo "ron_error_pct = $&ron_error_pct"
echo "vdrv_v = $&vdrv_v"
.endc
.end
