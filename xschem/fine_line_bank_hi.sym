v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 40 -60 40 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=n dir=inout}
T {n} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ft[5:0] dir=in}
T {ft[5:0]} -55 -26 0 0 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=fb[5:0] dir=in}
T {fb[5:0]} -55 -6 0 0 0.2 0.2 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {@symname} 0 -56 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -80 0 0 0.2 0.2 {}
