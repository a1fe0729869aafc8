v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=in dir=in}
T {in} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=rst dir=in}
T {rst} -55 -26 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=out dir=out}
T {out} 55 -46 0 1 0.2 0.2 {}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=phase5 dir=out}
T {phase5} 55 -26 0 1 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {@symname} 0 -56 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -80 0 0 0.2 0.2 {}
