v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -40 70 -40 {}
L 4 -70 40 70 40 {}
L 4 -70 -40 -70 40 {}
L 4 70 -40 70 40 {}
L 4 -90 -10 -70 -10 {}
T {iref} -65 -16 0 0 0.15 0.15 {}
L 4 -90 10 -70 10 {}
T {ib} -65 4 0 0 0.15 0.15 {}
L 4 70 -10 90 -10 {}
T {vb} 65 -16 0 1 0.15 0.15 {}
L 4 0 -60 0 -40 {}
T {vdd} 5 -38 0 0 0.15 0.15 {}
L 4 0 40 0 60 {}
T {vss} 5 26 0 0 0.15 0.15 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=iref dir=in}
B 5 87.5 -12.5 92.5 -7.5 {name=vb dir=out}
B 5 -92.5 7.5 -87.5 12.5 {name=ib dir=inout}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} -30 -8 0 0 0.2 0.2 {}
T {@name} 75 -60 0 0 0.2 0.2 {}
T {--------------------------------------------------
da_bias.sym  symbol of the driver amplifier bias
--------------------------------------------------} -60 -140 0 0 0.2 0.2 {hide=true}
