* series-arm resistors of one cell, merged, with the input's capacitance
X7 x0_mp a0p vss rppd l=2.23u w=7.45u
X8 a0n x0_mn vss rppd l=2.23u w=7.45u
X9 a0p x0_xap vss rppd l=2.37u w=6.26u
X10 x0_mp b0p vss rsil l=0.56u w=2.56u
C3 a0p vss 12f
