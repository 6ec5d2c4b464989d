fenstep power: supply power in codes 0 and 63
* ---------------------------------------------------------------------------
* power.sp  short chain transient, every current from vdd
* ---------------------------------------------------------------------------
.include spice/atten_core.spice
.include spice/fenstep.spice

* supply and reference, iref drawn from vsup so it counts
vsup     vdd 0                     {vdd}
iref     vdd iref                  0.5m

* code 0, then code 63 from 3 ns
vb0      s0 0 pulse(0 {vdd} 3n 50p 50p 1u 2u)
vb1      s1 0 pulse(0 {vdd} 3n 50p 50p 1u 2u)
vb2      s2 0 pulse(0 {vdd} 3n 50p 50p 1u 2u)
vb3      s3 0 pulse(0 {vdd} 3n 50p 50p 1u 2u)
vb4      s4 0 pulse(0 {vdd} 3n 50p 50p 1u 2u)
vb5      s5 0 pulse(0 {vdd} 3n 50p 50p 1u 2u)
rb0      s0 b0 50
rb1      s1 b1 50
rb2      s2 b2 50
rb3      s3 b3 50
rb4      s4 b4 50
rb5      s5 b5 50

* inputs terminated, 100 ohm differential load
rsp      inp 0 50
rsn      inn 0 50
rlp      outp 0 50
rln      outn 0 50

xdut     inp inn outp outn b0 b1 b2 b3 b4 b5 iref vdd 0 fenstep

.control
tran 5p 8n 0 20p
meas tran supply_code0 avg i(vsup) from=2n to=3n
meas tran supply_code63 avg i(vsup) from=7n to=8n
meas tran supply_volts avg v(vdd) from=2n to=8n
let power_code0_mw = -1000*supply_volts*supply_code0
let power_code63_mw = -1000*supply_volts*supply_code63
let power_mw = power_code63_mw
if power_code0_mw > power_code63_mw
 let power_mw = power_code0_mw
end
echo "power_code0_mw = $&power_code0_mw"
echo "power_code63_mw = $&power_code63_mw"
echo "power_mw = $&power_mw"
.endc
.end
