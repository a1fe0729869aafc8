v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -30 60 -30 60 30 -60 30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=in dir=in}
T {in} -55 -16 0 0 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=out dir=out}
T {out} 55 -16 0 1 0.2 0.2 {}
L 4 0 -50 0 -30 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 30 0 50 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {@symname} 0 -26 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -50 0 0 0.2 0.2 {}
