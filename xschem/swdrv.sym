v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -60 -10 60 70 {}
L 4 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=b dir=in}
T {b} -55 4 0 0 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=ctl dir=out}
T {ctl} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=ctlb dir=out}
T {ctlb} 55 24 0 1 0.2 0.2 {}
L 4 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=vdrv dir=inout}
T {vdrv} -55 24 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vss dir=inout}
T {vss} -55 44 0 0 0.2 0.2 {}
T {@name} -60 -30 0 0 0.2 0.2 {}
T {@symname} -60 80 0 0 0.2 0.2 {}
