v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -40 60 -40 60 40 -60 40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=in dir=in}
T {in} -55 -26 0 0 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=out dir=out}
T {out} 55 -26 0 1 0.2 0.2 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} 0 -36 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -60 0 0 0.2 0.2 {}
