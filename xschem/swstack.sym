v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w=@w ng=@ng"
template="name=x1 w=20u ng=8"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 -20 30 20 30 {}
L 4 0 -30 0 30 {}
B 5 -22.5 -32.5 -17.5 -27.5 {name=d dir=inout}
B 5 -22.5 27.5 -17.5 32.5 {name=s dir=inout}
B 5 17.5 -32.5 22.5 -27.5 {name=g dir=in}
B 5 17.5 27.5 22.5 32.5 {name=vss dir=inout}
T {d} -30 -45 0 0 0.15 0.15 {}
T {s} -30 35 0 0 0.15 0.15 {}
T {g} 20 -45 0 0 0.15 0.15 {}
T {@name} 25 -10 0 0 0.2 0.2 {}
T {w=@w ng=@ng} 25 5 0 0 0.15 0.15 {}
