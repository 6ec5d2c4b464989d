fenstep core_dc: DC return of every coil terminal, drawn core alone
* ---------------------------------------------------------------------------
* core_dc.sp  DC return of every coil terminal, drawn core alone
* ---------------------------------------------------------------------------

* reference state: series stacks on, shunt stacks off
vctlb  ctlb  0  {vdd}

xdut a0p a0n b0p b0n a1p a1n b1p b1n
+ a2p a2n b2p b2n a3p a3n b3p b3n
+ a4p a4n b4p b4n a5p a5n b5p b5n
+ a6p a6n b6p b6n
+ 0 0 0 0 0 0 0  ctlb ctlb ctlb ctlb ctlb ctlb ctlb  0  atten_cells

* one test current a terminal, switched on in turn
ia0p  0  a0p  dc 0
ia0n  0  a0n  dc 0
ib0p  0  b0p  dc 0
ib0n  0  b0n  dc 0
ia1p  0  a1p  dc 0
ia1n  0  a1n  dc 0
ib1p  0  b1p  dc 0
ib1n  0  b1n  dc 0
ia2p  0  a2p  dc 0
ia2n  0  a2n  dc 0
ib2p  0  b2p  dc 0
ib2n  0  b2n  dc 0
ia3p  0  a3p  dc 0
ia3n  0  a3n  dc 0
ib3p  0  b3p  dc 0
ib3n  0  b3n  dc 0
ia4p  0  a4p  dc 0
ia4n  0  a4n  dc 0
ib4p  0  b4p  dc 0
ib4n  0  b4n  dc 0
ia5p  0  a5p  dc 0
ia5n  0  a5n  dc 0
ib5p  0  b5p  dc 0
ib5n  0  b5n  dc 0
ia6p  0  a6p  dc 0
ia6n  0  a6n  dc 0
ib6p  0  b6p  dc 0
ib6n  0  b6n  dc 0

.control
set num_threads=1
let rmin = 1e12
let rmax = 0
foreach port a0p a0n b0p b0n a1p a1n b1p b1n a2p a2n b2p b2n a3p a3n b3p b3n a4p a4n b4p b4n a5p a5n b5p b5n a6p a6n b6p b6n
  alter i$port 1u
  op
  let r = v($port) / 1u
  if r < rmin
    let rmin = r
  end
  if r > rmax
    let rmax = r
  end
  alter i$port 0
end
let dc_return_min_kohm = rmin / 1k
let dc_return_max_kohm = rmax / 1k
echo dc_return_min_kohm = $&dc_return_min_kohm
echo dc_return_max_kohm = $&dc_return_max_kohm
.endc
.end
