v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -80 60 -80 60 80 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=d dir=in}
T {d} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=en dir=in}
T {en} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=enb dir=in}
T {enb} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=p dir=in}
T {p} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=set dir=in}
T {set} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=clr dir=in}
T {clr} -55 34 0 0 0.2 0.2 {}
L 4 60 -60 80 -60 {}
B 5 77.5 -62.5 82.5 -57.5 {name=q dir=out}
T {q} 55 -66 0 1 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=qb dir=out}
T {qb} 55 -46 0 1 0.2 0.2 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {@symname} 0 -76 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -100 0 0 0.2 0.2 {}
