v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_line_stage: one inverter whose output carries 63 binary-weighted switched loads.
Unit load = NMOS switch MSk (gate f[k]) from out to xk + PMOS MOS cap MCk (gate xk, S/D/B vdd)
+ PMOS keeper MKk (gate f[k]) that holds xk at vdd when the switch is off: the off unit shows
only the switch drain (about 0.16 fF), no node floats, and the cap holds no charge when off.
All three devices of bit k are mult=2^k copies of one unit, so every code step adds one
identical unit and the delay is monotonic in the code by construction (31->32 included).} -200 -330 0 0 0.2 0.2 {}
T {MN W=3.0, MP W=6.0: with 63 units of about 1.7 fF on / 0.25 fF off, two stages give about
160 ps span at tt (about 1.6 coarse steps) at the least code-0 delay that the 0.6 mW budget leaves; P/N 2 for equal edges} -200 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l8 lab=vss}
C {devices/capa.sym} 100 50 0 0 {name=Cwo value="'4e-15*wire'" m=1}
C {devices/lab_pin.sym} 100 20 0 0 {name=l9 lab=out}
C {devices/lab_pin.sym} 100 80 0 0 {name=l10 lab=vss}
T {Cwo: the out bus along 63 units, about 40 um of metal} 130 40 0 0 0.2 0.2 {}
T {bit 0: 1 units} 260 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MS0 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 70 0 1 {name=l11 lab=out}
C {devices/lab_pin.sym} 280 100 0 0 {name=l12 lab=f[0]}
C {devices/lab_pin.sym} 320 130 0 1 {name=l13 lab=x0}
C {devices/lab_pin.sym} 320 100 0 1 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MK0 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 170 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 280 200 0 0 {name=l16 lab=f[0]}
C {devices/lab_pin.sym} 320 230 0 1 {name=l17 lab=x0}
C {devices/lab_pin.sym} 320 200 0 1 {name=l18 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MC0 W=0.42 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 270 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l20 lab=x0}
C {devices/lab_pin.sym} 320 330 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 320 300 0 1 {name=l22 lab=vdd}
C {devices/capa.sym} 410 200 0 0 {name=Cwx0 value="'0.1e-15*wire'" m=1}
C {devices/lab_pin.sym} 410 170 0 0 {name=l23 lab=x0}
C {devices/lab_pin.sym} 410 230 0 0 {name=l24 lab=vss}
T {bit 1: 2 units} 520 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 100 0 0 {name=MS1 W=0.84 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 70 0 1 {name=l25 lab=out}
C {devices/lab_pin.sym} 540 100 0 0 {name=l26 lab=f[1]}
C {devices/lab_pin.sym} 580 130 0 1 {name=l27 lab=x1}
C {devices/lab_pin.sym} 580 100 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 560 200 0 0 {name=MK1 W=0.84 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 170 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 540 200 0 0 {name=l30 lab=f[1]}
C {devices/lab_pin.sym} 580 230 0 1 {name=l31 lab=x1}
C {devices/lab_pin.sym} 580 200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 560 300 0 0 {name=MC1 W=0.42 L=0.25 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 540 300 0 0 {name=l34 lab=x1}
C {devices/lab_pin.sym} 580 330 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 1 {name=l36 lab=vdd}
C {devices/capa.sym} 670 200 0 0 {name=Cwx1 value="'0.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 670 170 0 0 {name=l37 lab=x1}
C {devices/lab_pin.sym} 670 230 0 0 {name=l38 lab=vss}
T {bit 2: 4 units} 780 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 100 0 0 {name=MS2 W=0.84 L=0.15 nf=2 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 70 0 1 {name=l39 lab=out}
C {devices/lab_pin.sym} 800 100 0 0 {name=l40 lab=f[2]}
C {devices/lab_pin.sym} 840 130 0 1 {name=l41 lab=x2}
C {devices/lab_pin.sym} 840 100 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 820 200 0 0 {name=MK2 W=0.84 L=0.15 nf=2 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 170 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 800 200 0 0 {name=l44 lab=f[2]}
C {devices/lab_pin.sym} 840 230 0 1 {name=l45 lab=x2}
C {devices/lab_pin.sym} 840 200 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 820 300 0 0 {name=MC2 W=0.42 L=0.25 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 840 270 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 800 300 0 0 {name=l48 lab=x2}
C {devices/lab_pin.sym} 840 330 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 840 300 0 1 {name=l50 lab=vdd}
C {devices/capa.sym} 930 200 0 0 {name=Cwx2 value="'0.4e-15*wire'" m=1}
C {devices/lab_pin.sym} 930 170 0 0 {name=l51 lab=x2}
C {devices/lab_pin.sym} 930 230 0 0 {name=l52 lab=vss}
T {bit 3: 8 units} 1040 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 100 0 0 {name=MS3 W=0.84 L=0.15 nf=2 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 70 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l54 lab=f[3]}
C {devices/lab_pin.sym} 1100 130 0 1 {name=l55 lab=x3}
C {devices/lab_pin.sym} 1100 100 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1080 200 0 0 {name=MK3 W=0.84 L=0.15 nf=2 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 170 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1060 200 0 0 {name=l58 lab=f[3]}
C {devices/lab_pin.sym} 1100 230 0 1 {name=l59 lab=x3}
C {devices/lab_pin.sym} 1100 200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1080 300 0 0 {name=MC3 W=0.42 L=0.25 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1100 270 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1060 300 0 0 {name=l62 lab=x3}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1100 300 0 1 {name=l64 lab=vdd}
C {devices/capa.sym} 1190 200 0 0 {name=Cwx3 value="'0.8e-15*wire'" m=1}
C {devices/lab_pin.sym} 1190 170 0 0 {name=l65 lab=x3}
C {devices/lab_pin.sym} 1190 230 0 0 {name=l66 lab=vss}
T {bit 4: 16 units} 1300 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1340 100 0 0 {name=MS4 W=0.84 L=0.15 nf=2 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 70 0 1 {name=l67 lab=out}
C {devices/lab_pin.sym} 1320 100 0 0 {name=l68 lab=f[4]}
C {devices/lab_pin.sym} 1360 130 0 1 {name=l69 lab=x4}
C {devices/lab_pin.sym} 1360 100 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1340 200 0 0 {name=MK4 W=0.84 L=0.15 nf=2 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 170 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l72 lab=f[4]}
C {devices/lab_pin.sym} 1360 230 0 1 {name=l73 lab=x4}
C {devices/lab_pin.sym} 1360 200 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1340 300 0 0 {name=MC4 W=0.42 L=0.25 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 270 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1320 300 0 0 {name=l76 lab=x4}
C {devices/lab_pin.sym} 1360 330 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1360 300 0 1 {name=l78 lab=vdd}
C {devices/capa.sym} 1450 200 0 0 {name=Cwx4 value="'1.6e-15*wire'" m=1}
C {devices/lab_pin.sym} 1450 170 0 0 {name=l79 lab=x4}
C {devices/lab_pin.sym} 1450 230 0 0 {name=l80 lab=vss}
T {bit 5: 32 units} 1560 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=MS5 W=0.84 L=0.15 nf=2 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l81 lab=out}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l82 lab=f[5]}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l83 lab=x5}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MK5 W=0.84 L=0.15 nf=2 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l86 lab=f[5]}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l87 lab=x5}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MC5 W=0.42 L=0.25 nf=1 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 270 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l90 lab=x5}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l92 lab=vdd}
C {devices/capa.sym} 1710 200 0 0 {name=Cwx5 value="'3.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 1710 170 0 0 {name=l93 lab=x5}
C {devices/lab_pin.sym} 1710 230 0 0 {name=l94 lab=vss}
T {MSk 0.42/0.15 a finger (minimum): on resistance x unit cap is about 2 ps; its drain junction is the
whole off load, so bits 1-5 are drawn as finger pairs (nf=2) sharing the drain on out: half the off load.
MKk 0.42/0.15 a finger (minimum): only holds xk at vdd while off; pairs share the drain on xk.
Every bit is 2^k identical units (bit 0 one single finger), so the code steps stay equal.
MCk W=0.42 L=0.25: PMOS cap in inversion over xk = 0..1.2 V (the range the NMOS switch passes);
unit about 1.7 fF on, 0.25 fF off: sets the LSB (about 3 ps tt, 4 ps ss, two stages).
Cwxk: 0.1 fF of local wire per unit, scaled with the bit weight.} 260 370 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=f[5:0]}
C {devices/opin.sym} -150 0 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -150 40 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -150 80 0 0 {name=p5 lab=vss}
