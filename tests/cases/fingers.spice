* four fingers of one stack device, one written with drain and source exchanged
X0 d g1 mid vss sg13_lv_nmos l=0.13u w=2.5u as=0.9p ad=0.5p ps=5.8u pd=3.0u
X1 mid g1 d vss sg13_lv_nmos l=0.13u w=2.5u as=0.5p ad=0.9p ps=3.0u pd=5.8u
X2 d g1 mid vss sg13_lv_nmos
+ l=0.13u w=2.5u as=0.9p ad=0.5p ps=5.8u pd=3.0u
X3 d g1 mid vss sg13_lv_nmos l=0.13u w=2.5u as=0.9p ad=0.5p ps=5.8u pd=3.0u
* second device of the stack, its own gate
X4 mid g2 s vss sg13_lv_nmos l=0.13u w=2.5u as=0.5p ad=0.7p ps=3.0u pd=4.0u
X5 mid g2 s vss sg13_lv_nmos l=0.13u w=2.5u as=0.5p ad=0.7p ps=3.0u pd=4.0u
* resistor and wiring capacitance, kept as they are
X6 g g1 vss rppd w=0.5u l=3.8u b=0 m=1
C0 d vss 1.5f
C1 mid vss 0.25f
