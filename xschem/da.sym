v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 50 70 50 {}
L 4 -70 -50 -70 50 {}
L 4 70 -50 70 50 {}
L 4 -90 -20 -70 -20 {}
T {inp} -65 -26 0 0 0.15 0.15 {}
L 4 -90 0 -70 0 {}
T {inn} -65 -6 0 0 0.15 0.15 {}
L 4 -90 20 -70 20 {}
T {vb} -65 14 0 0 0.15 0.15 {}
L 4 70 -20 90 -20 {}
T {outp} 65 -26 0 1 0.15 0.15 {}
L 4 70 0 90 0 {}
T {outn} 65 -6 0 1 0.15 0.15 {}
L 4 0 -70 0 -50 {}
T {vdd} 5 -48 0 0 0.15 0.15 {}
L 4 0 50 0 70 {}
T {vss} 5 36 0 0 0.15 0.15 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=inp dir=in}
B 5 -92.5 -2.5 -87.5 2.5 {name=inn dir=in}
B 5 87.5 -22.5 92.5 -17.5 {name=outp dir=out}
B 5 87.5 -2.5 92.5 2.5 {name=outn dir=out}
B 5 -92.5 17.5 -87.5 22.5 {name=vb dir=in}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
T {@symname} -30 -8 0 0 0.2 0.2 {}
T {@name} 75 -60 0 0 0.2 0.2 {}
T {--------------------------------------------------
da.sym  symbol of the driver amplifier
--------------------------------------------------} -60 -140 0 0 0.2 0.2 {hide=true}
