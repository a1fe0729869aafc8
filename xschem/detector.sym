v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -60 -160 60 -160 60 160 -60 160 -60 -160 {}
L 4 -80 -140 -60 -140 {}
B 5 -82.5 -142.5 -77.5 -137.5 {name=ref_rx dir=in}
T {ref_rx} -55 -146 0 0 0.2 0.2 {}
L 4 -80 -120 -60 -120 {}
B 5 -82.5 -122.5 -77.5 -117.5 {name=ref_in dir=in}
T {ref_in} -55 -126 0 0 0.2 0.2 {}
L 4 -80 -100 -60 -100 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=fb dir=in}
T {fb} -55 -106 0 0 0.2 0.2 {}
L 4 -80 -80 -60 -80 {}
B 5 -82.5 -82.5 -77.5 -77.5 {name=trim dir=in}
T {trim} -55 -86 0 0 0.2 0.2 {}
L 4 -80 -60 -60 -60 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=pol dir=in}
T {pol} -55 -66 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vth dir=in}
T {vth} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vmon dir=in}
T {vmon} -55 -26 0 0 0.2 0.2 {}
L 4 60 -140 80 -140 {}
B 5 77.5 -142.5 82.5 -137.5 {name=sign dir=out}
T {sign} 55 -146 0 1 0.2 0.2 {}
L 4 60 -120 80 -120 {}
B 5 77.5 -122.5 82.5 -117.5 {name=mon_sign dir=out}
T {mon_sign} 55 -126 0 1 0.2 0.2 {}
L 4 0 -180 0 -160 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=vdd dir=inout}
L 4 0 160 0 180 {}
B 5 -2.5 177.5 2.5 182.5 {name=vss dir=inout}
T {@symname} 0 -156 0 0 0.25 0.25 {hcenter=true}
T {@name} 65 -180 0 0 0.2 0.2 {}
