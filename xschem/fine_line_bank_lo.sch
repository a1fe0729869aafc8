v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_line_bank_lo: the switched loads of node a of the line (n here). The line has 63 identical
units, one an LSB; bit k switches 2^k of them, split between the two banks (bank lo on a: 1 1 2 4 8 16
units for bits 0..5; bank hi on b: 0 1 2 4 8 16), so each edge meets half of a bit on a rising node
and half on a falling one.
Unit: transmission gate MNk/MPk (gates ft[k], fb[k]) from n to xk, pmos cap MCk on xk, keeper MKk that
holds xk at vdd while the gate is off. The gate passes the full swing, so xk follows n to both rails
within a few ps: no node of a load settles slowly (no threshold-limited level, no float).
The keeper rail is the level n has when the register loads: the code register loads just after an
output rising edge (a falling clock edge has left the line; code register notes), when a is high and
b low, so connecting or releasing a unit moves no charge. A load just after an output falling edge is
not allowed: a large code change then shares xk charge with n and glitches the output.} -200 -470 0 0 0.2 0.2 {}
T {bit 0: 1 unit} 260 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -60 0 0 {name=MN0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l1 lab=n}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l2 lab=x0}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l3 lab=ft[0]}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 60 0 0 {name=MP0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 30 0 1 {name=l5 lab=x0}
C {devices/lab_pin.sym} 320 90 0 1 {name=l6 lab=n}
C {devices/lab_pin.sym} 280 60 0 0 {name=l7 lab=fb[0]}
C {devices/lab_pin.sym} 320 60 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 180 0 0 {name=MK0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 150 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 210 0 1 {name=l10 lab=x0}
C {devices/lab_pin.sym} 280 180 0 0 {name=l11 lab=ft[0]}
C {devices/lab_pin.sym} 320 180 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MC0 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 320 330 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l15 lab=x0}
C {devices/lab_pin.sym} 320 300 0 1 {name=l16 lab=vdd}
C {devices/capa.sym} 410 180 0 0 {name=Cwx0 value="'0.1e-15*wire'" m=1}
C {devices/lab_pin.sym} 410 150 0 0 {name=l17 lab=x0}
C {devices/lab_pin.sym} 410 210 0 0 {name=l18 lab=vss}
T {bit 1: 1 unit} 620 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 660 -60 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -90 0 1 {name=l19 lab=n}
C {devices/lab_pin.sym} 680 -30 0 1 {name=l20 lab=x1}
C {devices/lab_pin.sym} 640 -60 0 0 {name=l21 lab=ft[1]}
C {devices/lab_pin.sym} 680 -60 0 1 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 60 0 0 {name=MP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 30 0 1 {name=l23 lab=x1}
C {devices/lab_pin.sym} 680 90 0 1 {name=l24 lab=n}
C {devices/lab_pin.sym} 640 60 0 0 {name=l25 lab=fb[1]}
C {devices/lab_pin.sym} 680 60 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 180 0 0 {name=MK1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 150 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 680 210 0 1 {name=l28 lab=x1}
C {devices/lab_pin.sym} 640 180 0 0 {name=l29 lab=ft[1]}
C {devices/lab_pin.sym} 680 180 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 300 0 0 {name=MC1 W=0.84 L=0.3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 270 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 680 330 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 640 300 0 0 {name=l33 lab=x1}
C {devices/lab_pin.sym} 680 300 0 1 {name=l34 lab=vdd}
C {devices/capa.sym} 770 180 0 0 {name=Cwx1 value="'0.1e-15*wire'" m=1}
C {devices/lab_pin.sym} 770 150 0 0 {name=l35 lab=x1}
C {devices/lab_pin.sym} 770 210 0 0 {name=l36 lab=vss}
T {bit 2: 2 units} 980 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 -60 0 0 {name=MN2 W=0.84 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 -90 0 1 {name=l37 lab=n}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l38 lab=x2}
C {devices/lab_pin.sym} 1000 -60 0 0 {name=l39 lab=ft[2]}
C {devices/lab_pin.sym} 1040 -60 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 60 0 0 {name=MP2 W=0.84 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l41 lab=x2}
C {devices/lab_pin.sym} 1040 90 0 1 {name=l42 lab=n}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l43 lab=fb[2]}
C {devices/lab_pin.sym} 1040 60 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 180 0 0 {name=MK2 W=0.84 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 150 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l46 lab=x2}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l47 lab=ft[2]}
C {devices/lab_pin.sym} 1040 180 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 300 0 0 {name=MC2 W=0.84 L=0.3 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1040 330 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1000 300 0 0 {name=l51 lab=x2}
C {devices/lab_pin.sym} 1040 300 0 1 {name=l52 lab=vdd}
C {devices/capa.sym} 1130 180 0 0 {name=Cwx2 value="'0.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 1130 150 0 0 {name=l53 lab=x2}
C {devices/lab_pin.sym} 1130 210 0 0 {name=l54 lab=vss}
T {bit 3: 4 units} 1340 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1380 -60 0 0 {name=MN3 W=0.84 L=0.15 nf=2 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 -90 0 1 {name=l55 lab=n}
C {devices/lab_pin.sym} 1400 -30 0 1 {name=l56 lab=x3}
C {devices/lab_pin.sym} 1360 -60 0 0 {name=l57 lab=ft[3]}
C {devices/lab_pin.sym} 1400 -60 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1380 60 0 0 {name=MP3 W=0.84 L=0.15 nf=2 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 30 0 1 {name=l59 lab=x3}
C {devices/lab_pin.sym} 1400 90 0 1 {name=l60 lab=n}
C {devices/lab_pin.sym} 1360 60 0 0 {name=l61 lab=fb[3]}
C {devices/lab_pin.sym} 1400 60 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 180 0 0 {name=MK3 W=0.84 L=0.15 nf=2 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 150 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1400 210 0 1 {name=l64 lab=x3}
C {devices/lab_pin.sym} 1360 180 0 0 {name=l65 lab=ft[3]}
C {devices/lab_pin.sym} 1400 180 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1380 300 0 0 {name=MC3 W=0.84 L=0.3 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1400 270 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1400 330 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l69 lab=x3}
C {devices/lab_pin.sym} 1400 300 0 1 {name=l70 lab=vdd}
C {devices/capa.sym} 1490 180 0 0 {name=Cwx3 value="'0.4e-15*wire'" m=1}
C {devices/lab_pin.sym} 1490 150 0 0 {name=l71 lab=x3}
C {devices/lab_pin.sym} 1490 210 0 0 {name=l72 lab=vss}
T {bit 4: 8 units} 1700 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 -60 0 0 {name=MN4 W=0.84 L=0.15 nf=2 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 -90 0 1 {name=l73 lab=n}
C {devices/lab_pin.sym} 1760 -30 0 1 {name=l74 lab=x4}
C {devices/lab_pin.sym} 1720 -60 0 0 {name=l75 lab=ft[4]}
C {devices/lab_pin.sym} 1760 -60 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1740 60 0 0 {name=MP4 W=0.84 L=0.15 nf=2 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 30 0 1 {name=l77 lab=x4}
C {devices/lab_pin.sym} 1760 90 0 1 {name=l78 lab=n}
C {devices/lab_pin.sym} 1720 60 0 0 {name=l79 lab=fb[4]}
C {devices/lab_pin.sym} 1760 60 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 180 0 0 {name=MK4 W=0.84 L=0.15 nf=2 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 150 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1760 210 0 1 {name=l82 lab=x4}
C {devices/lab_pin.sym} 1720 180 0 0 {name=l83 lab=ft[4]}
C {devices/lab_pin.sym} 1760 180 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1740 300 0 0 {name=MC4 W=0.84 L=0.3 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 270 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1760 330 0 1 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 1720 300 0 0 {name=l87 lab=x4}
C {devices/lab_pin.sym} 1760 300 0 1 {name=l88 lab=vdd}
C {devices/capa.sym} 1850 180 0 0 {name=Cwx4 value="'0.8e-15*wire'" m=1}
C {devices/lab_pin.sym} 1850 150 0 0 {name=l89 lab=x4}
C {devices/lab_pin.sym} 1850 210 0 0 {name=l90 lab=vss}
T {bit 5: 16 units} 2060 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -60 0 0 {name=MN5 W=0.84 L=0.15 nf=2 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 -90 0 1 {name=l91 lab=n}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l92 lab=x5}
C {devices/lab_pin.sym} 2080 -60 0 0 {name=l93 lab=ft[5]}
C {devices/lab_pin.sym} 2120 -60 0 1 {name=l94 lab=vss}
T {MN5: gate n, minimum a unit} 2160 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 60 0 0 {name=MP5 W=0.84 L=0.15 nf=2 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l95 lab=x5}
C {devices/lab_pin.sym} 2120 90 0 1 {name=l96 lab=n}
C {devices/lab_pin.sym} 2080 60 0 0 {name=l97 lab=fb[5]}
C {devices/lab_pin.sym} 2120 60 0 1 {name=l98 lab=vdd}
T {MP5: gate p, minimum a unit} 2160 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 180 0 0 {name=MK5 W=0.84 L=0.15 nf=2 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 2120 210 0 1 {name=l100 lab=x5}
C {devices/lab_pin.sym} 2080 180 0 0 {name=l101 lab=ft[5]}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l102 lab=vdd}
T {MK5: keeper to vdd, minimum} 2160 170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MC5 W=0.84 L=0.3 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2120 270 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2120 330 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 2080 300 0 0 {name=l105 lab=x5}
C {devices/lab_pin.sym} 2120 300 0 1 {name=l106 lab=vdd}
T {MC5: unit cap, sets the LSB} 2160 290 0 0 0.15 0.15 {}
C {devices/capa.sym} 2210 180 0 0 {name=Cwx5 value="'1.6e-15*wire'" m=1}
C {devices/lab_pin.sym} 2210 150 0 0 {name=l107 lab=x5}
C {devices/lab_pin.sym} 2210 210 0 0 {name=l108 lab=vss}
T {MNk, MPk 0.42/0.15 a finger (minimum, the least off load on n): the gate resistance times a unit
(a few kOhm x 2 fF) is under 20 ps at ss, settled long before an edge; units of 2 and more are finger
pairs (nf=2) with the shared drain on n: half a drain of each kind a unit is the whole off load.
MKk 0.42/0.15 a finger (minimum): only holds xk while the gate is off; a pair shares its drain on xk.
MCk W=0.84 L=0.3: pmos cap, inverted for xk below about 1.3 V. With the junctions of the gate on xk it makes
the unit: LSB 2.87 ps tt, 3.47 ss, 2.27 ff (two stages). W=0.84 (0.42 first) holds the span at 1.34 coarse
steps at ss against the entry-selected coarse line's 158 ps step (fine line notes, last section); it costs
0.70 mW at code 63, tt, over the 0.6 mW budget.
Every bit is identical units (bits 0-1 single fingers, the rest pairs), so every code step adds one
unit: monotonic by construction, 31->32 included.
Cwxk: 0.1 fF of local wire a unit, scaled with the bit weight.} 260 400 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 40 0 0 {name=p1 lab=ft[5:0]}
C {devices/ipin.sym} -300 80 0 0 {name=p2 lab=fb[5:0]}
C {devices/iopin.sym} -300 120 0 0 {name=p3 lab=n}
C {devices/iopin.sym} -300 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 200 0 0 {name=p5 lab=vss}
