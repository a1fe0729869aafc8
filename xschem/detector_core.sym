v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
P 4 5 -70 -140 70 -140 70 140 -70 140 -70 -140 {}
L 4 -90 -120 -70 -120 {}
B 5 -92.5 -122.5 -87.5 -117.5 {name=chg_b dir=in}
T {chg_b} -65 -126 0 0 0.2 0.2 {}
L 4 -90 -100 -70 -100 {}
B 5 -92.5 -102.5 -87.5 -97.5 {name=rst dir=in}
T {rst} -65 -106 0 0 0.2 0.2 {}
L 4 -90 -80 -70 -80 {}
B 5 -92.5 -82.5 -87.5 -77.5 {name=qdrv dir=in}
T {qdrv} -65 -86 0 0 0.2 0.2 {}
L 4 70 -120 90 -120 {}
B 5 87.5 -122.5 92.5 -117.5 {name=qramp dir=out}
T {qramp} 65 -126 0 1 0.2 0.2 {}
L 4 -90 -60 -70 -60 {}
B 5 -92.5 -62.5 -87.5 -57.5 {name=saclk dir=in}
T {saclk} -65 -66 0 0 0.2 0.2 {}
L 4 -90 -40 -70 -40 {}
B 5 -92.5 -42.5 -87.5 -37.5 {name=vth dir=in}
T {vth} -65 -46 0 0 0.2 0.2 {}
L 4 -90 -20 -70 -20 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=vmon dir=in}
T {vmon} -65 -26 0 0 0.2 0.2 {}
L 4 70 -100 90 -100 {}
B 5 87.5 -102.5 92.5 -97.5 {name=sign dir=out}
T {sign} 65 -106 0 1 0.2 0.2 {}
L 4 70 -80 90 -80 {}
B 5 87.5 -82.5 92.5 -77.5 {name=mon_sign dir=out}
T {mon_sign} 65 -86 0 1 0.2 0.2 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
L 4 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {@symname} 0 -136 0 0 0.25 0.25 {hcenter=true}
T {@name} 75 -160 0 0 0.2 0.2 {}
