fenstep amp: driver amplifier S-parameters and bias, 24 to 30 GHz
* ---------------------------------------------------------------------------
* amp.sp  driver amplifier gain, match and bias
* ---------------------------------------------------------------------------

* supply, split for power
vsup  vdd   0     {vdd}
vda   vdd   vdda  0
vbias vdd   vddb  0
vrail vdd   vddr  0

* bias and reference current
iref  vddb  iref  0.5m
xbias iref  vb    ib    vddb  0  da_bias

* ib drawn by the drive-rail regulator, its load in the chain
vib   ibl   ib    0
xrail ibl   vdrv  vdrv  vddr  0  ronbias

* amplifier between 50 ohm ports
xdut  inp   inn   outp  outn  vb  vdda  0  da
vp1   inp   0     dc 0 ac 1 portnum 1 z0 50
vp2   inn   0     dc 0 ac 1 portnum 2 z0 50
vp3   outp  0     dc 0 ac 1 portnum 3 z0 50
vp4   outn  0     dc 0 ac 1 portnum 4 z0 50

.control
set num_threads=1

* ---------------------------------------------------------------------------
* Operating point
* ---------------------------------------------------------------------------
op
let vsupply     = v(vdd)
let ic_p        = @q.xdut.xq1.qnpn13g2[ic]
let ic_n        = @q.xdut.xq2.qnpn13g2[ic]
let da_ic_p     = 1e3*ic_p
let da_ic_n     = 1e3*ic_n
let da_power    = 1e3*vsupply*i(vda)
let bias_power  = 1e3*vsupply*i(vbias)
let ib_sink     = 1e6*i(vib)
echo "da_ic_p_ma = $&da_ic_p"
echo "da_ic_n_ma = $&da_ic_n"
echo "da_power_mw = $&da_power"
echo "bias_power_mw = $&bias_power"
echo "ib_ua = $&ib_sink"
echo "vb_v = $&v(vb)"

* ---------------------------------------------------------------------------
* Mixed-mode S-parameters
* ---------------------------------------------------------------------------
* The grid holds 27 GHz exactly at index 12.
sp lin 25 24e9 30e9
let sdd11 = (s_1_1 - s_1_2 - s_2_1 + s_2_2)/2
let sdd21 = (s_3_1 - s_3_2 - s_4_1 + s_4_2)/2
let sdd22 = (s_3_3 - s_3_4 - s_4_3 + s_4_4)/2
let gain  = db(sdd21)
let rl_in  = -db(sdd11)
let rl_out = -db(sdd22)
* Sdd is referred to 100 ohm, twice the single-ended port.
let zin    = 100*(1 + sdd11)/(1 - sdd11)

let da_gain     = gain[12]
let da_rl_in    = vecmin(rl_in)
let da_rl_out   = vecmin(rl_out)
let da_zin_re   = real(zin[12])
let da_zin_im   = imag(zin[12])
let f27         = frequency[12]
echo "f27_hz = $&f27"
echo "da_gain_db = $&da_gain"
echo "da_rl_in_db = $&da_rl_in"
echo "da_rl_out_db = $&da_rl_out"
echo "da_zin_re_ohm = $&da_zin_re"
echo "da_zin_im_ohm = $&da_zin_im"
.endc
.end
