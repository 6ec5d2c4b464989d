v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -80 60 80 {}
L 4 -80 -60 -60 -60 {}
T {inp} -55 -66 0 0 0.15 0.15 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=inp dir=inout}
L 4 -80 -20 -60 -20 {}
T {inn} -55 -26 0 0 0.15 0.15 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=inout}
L 4 60 -60 80 -60 {}
T {outp} 55 -66 0 1 0.15 0.15 {}
B 5 77.5 -62.5 82.5 -57.5 {name=outp dir=inout}
L 4 60 -20 80 -20 {}
T {outn} 55 -26 0 1 0.15 0.15 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outn dir=inout}
L 4 -80 20 -60 20 {}
T {ctl} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ctl dir=in}
L 4 -80 60 -60 60 {}
T {ctlb} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=ctlb dir=in}
L 4 60 20 80 20 {}
T {vss} 55 14 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vss dir=inout}
T {@name} -60 -100 0 0 0.2 0.2 {}
T {att_t4} -60 85 0 0 0.2 0.2 {}
