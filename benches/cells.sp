fenstep cells: attenuator cells and core, S-parameters
* ---------------------------------------------------------------------------
* cells.sp  attenuator cells and core, S-parameters
* ---------------------------------------------------------------------------
.include spice/atten_core.spice

.param att  = 0
.param fwd  = 1

* control levels
* Every fixture has its own switch driver on the regulated rail, as in the chain,
* so the gates sit at the rail level of each corner and no fixture couples to
* another through a shared control node.
vsup   vdd   0  {vdd}
iref   vdd   iref  0.5m
xdab   iref  vb  ib  vdd  0  da_bias
xrail  ib    vdrv  vdrv  vdd  0  ronbias
vbit   bsrc  0  dc {vdd*att}
rbit   bsrc  b  50

* Each fixture is driven differentially through 50 ohm a side and loaded by 50 ohm a side.
* fwd = 1 drives the input, fwd = 0 the output, so one node voltage gives each S-parameter.

* pi8, bare and in its line section (L/2 a side)
vippi8b  sippi8b  0  dc 0 ac {fwd}
rippi8b  sippi8b  pi8b_ip  50
voppi8b  soppi8b  0  dc 0 ac {(1-fwd)}
roppi8b  soppi8b  pi8b_op  50
vinpi8b  sinpi8b  0  dc 0 ac {-fwd}
rinpi8b  sinpi8b  pi8b_in  50
vonpi8b  sonpi8b  0  dc 0 ac {-(1-fwd)}
ronpi8b  sonpi8b  pi8b_on  50
xdpi8b  b ctlpi8b ctlbpi8b vdrv 0  swdrv
xpi8b  pi8b_ip pi8b_in pi8b_op pi8b_on ctlpi8b ctlbpi8b 0  att_pi8
vippi8l  sippi8l  0  dc 0 ac {fwd}
rippi8l  sippi8l  pi8l_ip  50
voppi8l  soppi8l  0  dc 0 ac {(1-fwd)}
roppi8l  soppi8l  pi8l_op  50
vinpi8l  sinpi8l  0  dc 0 ac {-fwd}
rinpi8l  sinpi8l  pi8l_in  50
vonpi8l  sonpi8l  0  dc 0 ac {-(1-fwd)}
ronpi8l  sonpi8l  pi8l_on  50
xlpi8lip  pi8l_ip pi8l_ap  coil l=191p
xlpi8lin  pi8l_in pi8l_an  coil l=191p
xdpi8l  b ctlpi8l ctlbpi8l vdrv 0  swdrv
xpi8l  pi8l_ap pi8l_an pi8l_bp pi8l_bn ctlpi8l ctlbpi8l 0  att_pi8
xlpi8lop  pi8l_bp pi8l_op  coil l=191p
xlpi8lon  pi8l_bn pi8l_on  coil l=191p

* t4, bare and in its line section (L/2 a side)
vipt4b   sipt4b   0  dc 0 ac {fwd}
ript4b   sipt4b   t4b_ip  50
vopt4b   sopt4b   0  dc 0 ac {(1-fwd)}
ropt4b   sopt4b   t4b_op  50
vint4b   sint4b   0  dc 0 ac {-fwd}
rint4b   sint4b   t4b_in  50
vont4b   sont4b   0  dc 0 ac {-(1-fwd)}
ront4b   sont4b   t4b_on  50
xdt4b  b ctlt4b ctlbt4b vdrv 0  swdrv
xt4b  t4b_ip t4b_in t4b_op t4b_on ctlt4b ctlbt4b 0  att_t4
vipt4l   sipt4l   0  dc 0 ac {fwd}
ript4l   sipt4l   t4l_ip  50
vopt4l   sopt4l   0  dc 0 ac {(1-fwd)}
ropt4l   sopt4l   t4l_op  50
vint4l   sint4l   0  dc 0 ac {-fwd}
rint4l   sint4l   t4l_in  50
vont4l   sont4l   0  dc 0 ac {-(1-fwd)}
ront4l   sont4l   t4l_on  50
xlt4lip  t4l_ip t4l_ap  coil l=154p
xlt4lin  t4l_in t4l_an  coil l=154p
xdt4l  b ctlt4l ctlbt4l vdrv 0  swdrv
xt4l  t4l_ap t4l_an t4l_bp t4l_bn ctlt4l ctlbt4l 0  att_t4
xlt4lop  t4l_bp t4l_op  coil l=154p
xlt4lon  t4l_bn t4l_on  coil l=154p

* t2, bare and in its line section (L/2 a side)
vipt2b   sipt2b   0  dc 0 ac {fwd}
ript2b   sipt2b   t2b_ip  50
vopt2b   sopt2b   0  dc 0 ac {(1-fwd)}
ropt2b   sopt2b   t2b_op  50
vint2b   sint2b   0  dc 0 ac {-fwd}
rint2b   sint2b   t2b_in  50
vont2b   sont2b   0  dc 0 ac {-(1-fwd)}
ront2b   sont2b   t2b_on  50
xdt2b  b ctlt2b ctlbt2b vdrv 0  swdrv
xt2b  t2b_ip t2b_in t2b_op t2b_on ctlt2b ctlbt2b 0  att_t2
vipt2l   sipt2l   0  dc 0 ac {fwd}
ript2l   sipt2l   t2l_ip  50
vopt2l   sopt2l   0  dc 0 ac {(1-fwd)}
ropt2l   sopt2l   t2l_op  50
vint2l   sint2l   0  dc 0 ac {-fwd}
rint2l   sint2l   t2l_in  50
vont2l   sont2l   0  dc 0 ac {-(1-fwd)}
ront2l   sont2l   t2l_on  50
xlt2lip  t2l_ip t2l_ap  coil l=96p
xlt2lin  t2l_in t2l_an  coil l=96p
xdt2l  b ctlt2l ctlbt2l vdrv 0  swdrv
xt2l  t2l_ap t2l_an t2l_bp t2l_bn ctlt2l ctlbt2l 0  att_t2
xlt2lop  t2l_bp t2l_op  coil l=96p
xlt2lon  t2l_bn t2l_on  coil l=96p

* st1, bare and in its line section (L/2 a side)
vipst1b  sipst1b  0  dc 0 ac {fwd}
ripst1b  sipst1b  st1b_ip  50
vopst1b  sopst1b  0  dc 0 ac {(1-fwd)}
ropst1b  sopst1b  st1b_op  50
vinst1b  sinst1b  0  dc 0 ac {-fwd}
rinst1b  sinst1b  st1b_in  50
vonst1b  sonst1b  0  dc 0 ac {-(1-fwd)}
ronst1b  sonst1b  st1b_on  50
xdst1b  b ctlst1b ctlbst1b vdrv 0  swdrv
xst1b  st1b_ip st1b_in st1b_op st1b_on ctlst1b ctlbst1b 0  att_st1
vipst1l  sipst1l  0  dc 0 ac {fwd}
ripst1l  sipst1l  st1l_ip  50
vopst1l  sopst1l  0  dc 0 ac {(1-fwd)}
ropst1l  sopst1l  st1l_op  50
vinst1l  sinst1l  0  dc 0 ac {-fwd}
rinst1l  sinst1l  st1l_in  50
vonst1l  sonst1l  0  dc 0 ac {-(1-fwd)}
ronst1l  sonst1l  st1l_on  50
xlst1lip  st1l_ip st1l_ap  coil l=86p
xlst1lin  st1l_in st1l_an  coil l=86p
xdst1l  b ctlst1l ctlbst1l vdrv 0  swdrv
xst1l  st1l_ap st1l_an st1l_bp st1l_bn ctlst1l ctlbst1l 0  att_st1
xlst1lop  st1l_bp st1l_op  coil l=86p
xlst1lon  st1l_bn st1l_on  coil l=86p

* st05, bare and in its line section (L/2 a side)
vipst05b sipst05b 0  dc 0 ac {fwd}
ripst05b sipst05b st05b_ip  50
vopst05b sopst05b 0  dc 0 ac {(1-fwd)}
ropst05b sopst05b st05b_op  50
vinst05b sinst05b 0  dc 0 ac {-fwd}
rinst05b sinst05b st05b_in  50
vonst05b sonst05b 0  dc 0 ac {-(1-fwd)}
ronst05b sonst05b st05b_on  50
xdst05b  b ctlst05b ctlbst05b vdrv 0  swdrv
xst05b  st05b_ip st05b_in st05b_op st05b_on ctlst05b ctlbst05b 0  att_st05
vipst05l sipst05l 0  dc 0 ac {fwd}
ripst05l sipst05l st05l_ip  50
vopst05l sopst05l 0  dc 0 ac {(1-fwd)}
ropst05l sopst05l st05l_op  50
vinst05l sinst05l 0  dc 0 ac {-fwd}
rinst05l sinst05l st05l_in  50
vonst05l sonst05l 0  dc 0 ac {-(1-fwd)}
ronst05l sonst05l st05l_on  50
xlst05lip  st05l_ip st05l_ap  coil l=25p
xlst05lin  st05l_in st05l_an  coil l=25p
xdst05l  b ctlst05l ctlbst05l vdrv 0  swdrv
xst05l  st05l_ap st05l_an st05l_bp st05l_bn ctlst05l ctlbst05l 0  att_st05
xlst05lop  st05l_bp st05l_op  coil l=25p
xlst05lon  st05l_bn st05l_on  coil l=25p

* core, codes 0 and 63
vipcore  sipcore  0  dc 0 ac {fwd}
ripcore  sipcore  core_ip  50
vopcore  sopcore  0  dc 0 ac {(1-fwd)}
ropcore  sopcore  core_op  50
vincore  sincore  0  dc 0 ac {-fwd}
rincore  sincore  core_in  50
voncore  soncore  0  dc 0 ac {-(1-fwd)}
roncore  soncore  core_on  50
xdcore0  b ctlcore0 ctlbcore0 vdrv 0  swdrv
xdcore1  b ctlcore1 ctlbcore1 vdrv 0  swdrv
xdcore2  b ctlcore2 ctlbcore2 vdrv 0  swdrv
xdcore3  b ctlcore3 ctlbcore3 vdrv 0  swdrv
xdcore4  b ctlcore4 ctlbcore4 vdrv 0  swdrv
xdcore5  b ctlcore5 ctlbcore5 vdrv 0  swdrv
xdcore6  b ctlcore6 ctlbcore6 vdrv 0  swdrv
xcore  core_ip core_in core_op core_on ctlcore0 ctlcore1 ctlcore2 ctlcore3 ctlcore4 ctlcore5 ctlcore6
+ ctlbcore0 ctlbcore1 ctlbcore2 ctlbcore3 ctlbcore4 ctlbcore5 ctlbcore6 0  atten_core

.control

* operating point
op
let line_dc = 1e3*maximum(abs(v(pi8l_ap)), abs(v(xcore.a3p)))
echo "line_dc_mv = $&line_dc"

* reference and attenuating states, each driven from both ends
ac lin 13 24e9 30e9
alterparam fwd = 0
reset
ac lin 13 24e9 30e9
alterparam att = 1
reset
ac lin 13 24e9 30e9
alterparam fwd = 1
reset
ac lin 13 24e9 30e9

* figures
* Weight and gamma are taken in the line section. The node capacitance is Im(Yin)/omega of the
* bare cell at 27 GHz, with the far end terminated, scaled to one side.
let w27 = 2*pi*27e9

* pi8
let pi8_s11_ref = (ac1.v(pi8l_ip) - ac1.v(pi8l_in)) - 1
let pi8_s21_ref = (ac1.v(pi8l_op) - ac1.v(pi8l_on))
let pi8_s22_ref = (ac2.v(pi8l_op) - ac2.v(pi8l_on)) - 1
let pi8_gamma_ref = maximum(vecmax(mag(pi8_s11_ref)), vecmax(mag(pi8_s22_ref)))
let pi8_s11_att = (ac4.v(pi8l_ip) - ac4.v(pi8l_in)) - 1
let pi8_s21_att = (ac4.v(pi8l_op) - ac4.v(pi8l_on))
let pi8_s22_att = (ac3.v(pi8l_op) - ac3.v(pi8l_on)) - 1
let pi8_gamma_att = maximum(vecmax(mag(pi8_s11_att)), vecmax(mag(pi8_s22_att)))
let pi8_weight_db = db(pi8_s21_ref[6]) - db(pi8_s21_att[6])
let pi8_weight_lo = vecmin(db(pi8_s21_ref) - db(pi8_s21_att))
let pi8_weight_hi = vecmax(db(pi8_s21_ref) - db(pi8_s21_att))
let pi8_loss_ref_db = -db(pi8_s21_ref[6])
let pi8_dphase_deg = 180/pi*cph(pi8_s21_att/pi8_s21_ref)[6]
let pi8_b11_ref = (ac1.v(pi8b_ip) - ac1.v(pi8b_in)) - 1
let pi8_cnode_ref_ff = 1e15*imag((1-pi8_b11_ref[6])/(1+pi8_b11_ref[6]))/(50*w27)
let pi8_b11_att = (ac4.v(pi8b_ip) - ac4.v(pi8b_in)) - 1
let pi8_cnode_att_ff = 1e15*imag((1-pi8_b11_att[6])/(1+pi8_b11_att[6]))/(50*w27)
echo "pi8_weight_db = $&pi8_weight_db"
echo "pi8_weight_lo = $&pi8_weight_lo"
echo "pi8_weight_hi = $&pi8_weight_hi"
echo "pi8_gamma_ref = $&pi8_gamma_ref"
echo "pi8_gamma_att = $&pi8_gamma_att"
echo "pi8_loss_ref_db = $&pi8_loss_ref_db"
echo "pi8_dphase_deg = $&pi8_dphase_deg"
echo "pi8_cnode_ref_ff = $&pi8_cnode_ref_ff"
echo "pi8_cnode_att_ff = $&pi8_cnode_att_ff"

* t4
let t4_s11_ref = (ac1.v(t4l_ip) - ac1.v(t4l_in)) - 1
let t4_s21_ref = (ac1.v(t4l_op) - ac1.v(t4l_on))
let t4_s22_ref = (ac2.v(t4l_op) - ac2.v(t4l_on)) - 1
let t4_gamma_ref = maximum(vecmax(mag(t4_s11_ref)), vecmax(mag(t4_s22_ref)))
let t4_s11_att = (ac4.v(t4l_ip) - ac4.v(t4l_in)) - 1
let t4_s21_att = (ac4.v(t4l_op) - ac4.v(t4l_on))
let t4_s22_att = (ac3.v(t4l_op) - ac3.v(t4l_on)) - 1
let t4_gamma_att = maximum(vecmax(mag(t4_s11_att)), vecmax(mag(t4_s22_att)))
let t4_weight_db = db(t4_s21_ref[6]) - db(t4_s21_att[6])
let t4_weight_lo = vecmin(db(t4_s21_ref) - db(t4_s21_att))
let t4_weight_hi = vecmax(db(t4_s21_ref) - db(t4_s21_att))
let t4_loss_ref_db = -db(t4_s21_ref[6])
let t4_dphase_deg = 180/pi*cph(t4_s21_att/t4_s21_ref)[6]
let t4_b11_ref = (ac1.v(t4b_ip) - ac1.v(t4b_in)) - 1
let t4_cnode_ref_ff = 1e15*imag((1-t4_b11_ref[6])/(1+t4_b11_ref[6]))/(50*w27)
let t4_b11_att = (ac4.v(t4b_ip) - ac4.v(t4b_in)) - 1
let t4_cnode_att_ff = 1e15*imag((1-t4_b11_att[6])/(1+t4_b11_att[6]))/(50*w27)
echo "t4_weight_db = $&t4_weight_db"
echo "t4_weight_lo = $&t4_weight_lo"
echo "t4_weight_hi = $&t4_weight_hi"
echo "t4_gamma_ref = $&t4_gamma_ref"
echo "t4_gamma_att = $&t4_gamma_att"
echo "t4_loss_ref_db = $&t4_loss_ref_db"
echo "t4_dphase_deg = $&t4_dphase_deg"
echo "t4_cnode_ref_ff = $&t4_cnode_ref_ff"
echo "t4_cnode_att_ff = $&t4_cnode_att_ff"

* t2
let t2_s11_ref = (ac1.v(t2l_ip) - ac1.v(t2l_in)) - 1
let t2_s21_ref = (ac1.v(t2l_op) - ac1.v(t2l_on))
let t2_s22_ref = (ac2.v(t2l_op) - ac2.v(t2l_on)) - 1
let t2_gamma_ref = maximum(vecmax(mag(t2_s11_ref)), vecmax(mag(t2_s22_ref)))
let t2_s11_att = (ac4.v(t2l_ip) - ac4.v(t2l_in)) - 1
let t2_s21_att = (ac4.v(t2l_op) - ac4.v(t2l_on))
let t2_s22_att = (ac3.v(t2l_op) - ac3.v(t2l_on)) - 1
let t2_gamma_att = maximum(vecmax(mag(t2_s11_att)), vecmax(mag(t2_s22_att)))
let t2_weight_db = db(t2_s21_ref[6]) - db(t2_s21_att[6])
let t2_weight_lo = vecmin(db(t2_s21_ref) - db(t2_s21_att))
let t2_weight_hi = vecmax(db(t2_s21_ref) - db(t2_s21_att))
let t2_loss_ref_db = -db(t2_s21_ref[6])
let t2_dphase_deg = 180/pi*cph(t2_s21_att/t2_s21_ref)[6]
let t2_b11_ref = (ac1.v(t2b_ip) - ac1.v(t2b_in)) - 1
let t2_cnode_ref_ff = 1e15*imag((1-t2_b11_ref[6])/(1+t2_b11_ref[6]))/(50*w27)
let t2_b11_att = (ac4.v(t2b_ip) - ac4.v(t2b_in)) - 1
let t2_cnode_att_ff = 1e15*imag((1-t2_b11_att[6])/(1+t2_b11_att[6]))/(50*w27)
echo "t2_weight_db = $&t2_weight_db"
echo "t2_weight_lo = $&t2_weight_lo"
echo "t2_weight_hi = $&t2_weight_hi"
echo "t2_gamma_ref = $&t2_gamma_ref"
echo "t2_gamma_att = $&t2_gamma_att"
echo "t2_loss_ref_db = $&t2_loss_ref_db"
echo "t2_dphase_deg = $&t2_dphase_deg"
echo "t2_cnode_ref_ff = $&t2_cnode_ref_ff"
echo "t2_cnode_att_ff = $&t2_cnode_att_ff"

* st1
let st1_s11_ref = (ac1.v(st1l_ip) - ac1.v(st1l_in)) - 1
let st1_s21_ref = (ac1.v(st1l_op) - ac1.v(st1l_on))
let st1_s22_ref = (ac2.v(st1l_op) - ac2.v(st1l_on)) - 1
let st1_gamma_ref = maximum(vecmax(mag(st1_s11_ref)), vecmax(mag(st1_s22_ref)))
let st1_s11_att = (ac4.v(st1l_ip) - ac4.v(st1l_in)) - 1
let st1_s21_att = (ac4.v(st1l_op) - ac4.v(st1l_on))
let st1_s22_att = (ac3.v(st1l_op) - ac3.v(st1l_on)) - 1
let st1_gamma_att = maximum(vecmax(mag(st1_s11_att)), vecmax(mag(st1_s22_att)))
let st1_weight_db = db(st1_s21_ref[6]) - db(st1_s21_att[6])
let st1_weight_lo = vecmin(db(st1_s21_ref) - db(st1_s21_att))
let st1_weight_hi = vecmax(db(st1_s21_ref) - db(st1_s21_att))
let st1_loss_ref_db = -db(st1_s21_ref[6])
let st1_dphase_deg = 180/pi*cph(st1_s21_att/st1_s21_ref)[6]
let st1_b11_ref = (ac1.v(st1b_ip) - ac1.v(st1b_in)) - 1
let st1_cnode_ref_ff = 1e15*imag((1-st1_b11_ref[6])/(1+st1_b11_ref[6]))/(50*w27)
let st1_b11_att = (ac4.v(st1b_ip) - ac4.v(st1b_in)) - 1
let st1_cnode_att_ff = 1e15*imag((1-st1_b11_att[6])/(1+st1_b11_att[6]))/(50*w27)
echo "st1_weight_db = $&st1_weight_db"
echo "st1_weight_lo = $&st1_weight_lo"
echo "st1_weight_hi = $&st1_weight_hi"
echo "st1_gamma_ref = $&st1_gamma_ref"
echo "st1_gamma_att = $&st1_gamma_att"
echo "st1_loss_ref_db = $&st1_loss_ref_db"
echo "st1_dphase_deg = $&st1_dphase_deg"
echo "st1_cnode_ref_ff = $&st1_cnode_ref_ff"
echo "st1_cnode_att_ff = $&st1_cnode_att_ff"

* st05
let st05_s11_ref = (ac1.v(st05l_ip) - ac1.v(st05l_in)) - 1
let st05_s21_ref = (ac1.v(st05l_op) - ac1.v(st05l_on))
let st05_s22_ref = (ac2.v(st05l_op) - ac2.v(st05l_on)) - 1
let st05_gamma_ref = maximum(vecmax(mag(st05_s11_ref)), vecmax(mag(st05_s22_ref)))
let st05_s11_att = (ac4.v(st05l_ip) - ac4.v(st05l_in)) - 1
let st05_s21_att = (ac4.v(st05l_op) - ac4.v(st05l_on))
let st05_s22_att = (ac3.v(st05l_op) - ac3.v(st05l_on)) - 1
let st05_gamma_att = maximum(vecmax(mag(st05_s11_att)), vecmax(mag(st05_s22_att)))
let st05_weight_db = db(st05_s21_ref[6]) - db(st05_s21_att[6])
let st05_weight_lo = vecmin(db(st05_s21_ref) - db(st05_s21_att))
let st05_weight_hi = vecmax(db(st05_s21_ref) - db(st05_s21_att))
let st05_loss_ref_db = -db(st05_s21_ref[6])
let st05_dphase_deg = 180/pi*cph(st05_s21_att/st05_s21_ref)[6]
let st05_b11_ref = (ac1.v(st05b_ip) - ac1.v(st05b_in)) - 1
let st05_cnode_ref_ff = 1e15*imag((1-st05_b11_ref[6])/(1+st05_b11_ref[6]))/(50*w27)
let st05_b11_att = (ac4.v(st05b_ip) - ac4.v(st05b_in)) - 1
let st05_cnode_att_ff = 1e15*imag((1-st05_b11_att[6])/(1+st05_b11_att[6]))/(50*w27)
echo "st05_weight_db = $&st05_weight_db"
echo "st05_weight_lo = $&st05_weight_lo"
echo "st05_weight_hi = $&st05_weight_hi"
echo "st05_gamma_ref = $&st05_gamma_ref"
echo "st05_gamma_att = $&st05_gamma_att"
echo "st05_loss_ref_db = $&st05_loss_ref_db"
echo "st05_dphase_deg = $&st05_dphase_deg"
echo "st05_cnode_ref_ff = $&st05_cnode_ref_ff"
echo "st05_cnode_att_ff = $&st05_cnode_att_ff"

* core
let core_s11_ref = (ac1.v(core_ip) - ac1.v(core_in)) - 1
let core_s21_ref = (ac1.v(core_op) - ac1.v(core_on))
let core_s22_ref = (ac2.v(core_op) - ac2.v(core_on)) - 1
let core_gamma_ref = maximum(vecmax(mag(core_s11_ref)), vecmax(mag(core_s22_ref)))
let core_s11_att = (ac4.v(core_ip) - ac4.v(core_in)) - 1
let core_s21_att = (ac4.v(core_op) - ac4.v(core_on))
let core_s22_att = (ac3.v(core_op) - ac3.v(core_on)) - 1
let core_gamma_att = maximum(vecmax(mag(core_s11_att)), vecmax(mag(core_s22_att)))
let core_loss_ref_db = -db(core_s21_ref[6])
let core_atten_max_db = db(core_s21_ref[6]) - db(core_s21_att[6])
let core_rl_min_db = -db(maximum(core_gamma_ref, core_gamma_att))
let core_dphase_deg = 180/pi*cph(core_s21_att/core_s21_ref)[6]
echo "core_loss_ref_db = $&core_loss_ref_db"
echo "core_atten_max_db = $&core_atten_max_db"
echo "core_rl_min_db = $&core_rl_min_db"
echo "core_dphase_deg = $&core_dphase_deg"

.endc

.end
