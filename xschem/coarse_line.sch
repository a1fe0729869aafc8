v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_line: 32 inverter-pair stages, a select NAND2 per tap, NAND2/NOR2 tree (5 levels), out = OR of the selected taps} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -800 -200 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -800 -160 0 0 {name=p2 lab=sel[31:0]}
C {devices/opin.sym} -800 -120 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -800 -80 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -800 -40 0 0 {name=p5 lab=vss}
C {coarse_line_stage.sym} 0 0 0 0 {name=XS[31:0]}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l6 lab=tap[30:0],in}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l7 lab=sel[31:0]}
C {devices/lab_pin.sym} 80 -40 0 0 {name=l8 lab=tap[31:0]}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l9 lab=nd[31:0]}
C {devices/lab_pin.sym} 0 -80 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 0 80 0 0 {name=l11 lab=vss}
T {XS[k]: stage k, tap[k-1] -> tap[k], nd[k] = !(sel[k] & tap[k]); XS[0] is driven by in} -300 140 0 0 0.2 0.2 {}
C {coarse_line_l2.sym} 500 0 0 0 {name=XQ[15:0]}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l12 lab=nd[31],nd[28],nd[27],nd[24],nd[23],nd[20],nd[19],nd[16],nd[15],nd[12],nd[11],nd[8],nd[7],nd[4],nd[3],nd[0]}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l13 lab=nd[30],nd[29],nd[26],nd[25],nd[22],nd[21],nd[18],nd[17],nd[14],nd[13],nd[10],nd[9],nd[6],nd[5],nd[2],nd[1]}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l14 lab=q[15:0]}
C {devices/lab_pin.sym} 500 -80 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 500 80 0 0 {name=l16 lab=vss}
C {coarse_line_l3.sym} 1000 0 0 0 {name=XR[7:0]}
C {devices/lab_pin.sym} 920 -40 0 0 {name=l17 lab=q[15],q[12],q[11],q[8],q[7],q[4],q[3],q[0]}
C {devices/lab_pin.sym} 920 -20 0 0 {name=l18 lab=q[14],q[13],q[10],q[9],q[6],q[5],q[2],q[1]}
C {devices/lab_pin.sym} 1080 -40 0 0 {name=l19 lab=r[7:0]}
C {devices/lab_pin.sym} 1000 -80 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1000 80 0 0 {name=l21 lab=vss}
C {coarse_line_l4.sym} 1500 0 0 0 {name=XU[3:0]}
C {devices/lab_pin.sym} 1420 -40 0 0 {name=l22 lab=r[7],r[4],r[3],r[0]}
C {devices/lab_pin.sym} 1420 -20 0 0 {name=l23 lab=r[6],r[5],r[2],r[1]}
C {devices/lab_pin.sym} 1580 -40 0 0 {name=l24 lab=u[3:0]}
C {devices/lab_pin.sym} 1500 -80 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 1500 80 0 0 {name=l26 lab=vss}
C {coarse_line_l5.sym} 2000 0 0 0 {name=XW[1:0]}
C {devices/lab_pin.sym} 1920 -40 0 0 {name=l27 lab=u[3],u[0]}
C {devices/lab_pin.sym} 1920 -20 0 0 {name=l28 lab=u[2],u[1]}
C {devices/lab_pin.sym} 2080 -40 0 0 {name=l29 lab=w[1:0]}
C {devices/lab_pin.sym} 2000 -80 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 2000 80 0 0 {name=l31 lab=vss}
T {tree: gate g of each level takes children 2g and 2g+1, swapped for odd g (reflected order):} 400 200 0 0 0.2 0.2 {}
T {adjacent taps then differ in the input position of one level only} 400 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=MOP[1:0] W=5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -230 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l33 lab=w[1],w[0]}
C {devices/lab_pin.sym} 2620 -170 0 0 {name=l34 lab=out}
C {devices/lab_pin.sym} 2620 -200 0 0 {name=l35 lab=vdd}
T {MOP[1:0] W=5 L=0.15: output NAND2: rising edge into 10 fF (fine line + register clock)} 2660 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -200 0 0 {name=MON1 W=1.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -230 0 0 {name=l36 lab=out}
C {devices/lab_pin.sym} 2980 -200 0 0 {name=l37 lab=w[0]}
C {devices/lab_pin.sym} 3020 -170 0 0 {name=l38 lab=on1}
C {devices/lab_pin.sym} 3020 -200 0 0 {name=l39 lab=vss}
T {MON1 W=1.75 L=0.15: falling-edge stack (duty), half of it: w[0] over w[1]} 3060 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 0 0 0 {name=MON2 W=1.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3020 -30 0 0 {name=l40 lab=on1}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l41 lab=w[1]}
C {devices/lab_pin.sym} 3020 30 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 3020 0 0 0 {name=l43 lab=vss}
T {MON2 W=1.75 L=0.15: as MON1} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 -200 0 0 {name=MON3 W=1.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -230 0 0 {name=l44 lab=out}
C {devices/lab_pin.sym} 3380 -200 0 0 {name=l45 lab=w[1]}
C {devices/lab_pin.sym} 3420 -170 0 0 {name=l46 lab=on2}
C {devices/lab_pin.sym} 3420 -200 0 0 {name=l47 lab=vss}
T {MON3 W=1.75 L=0.15: mirror half: w[1] over w[0], same delay from both inputs} 3460 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 0 0 0 {name=MON4 W=1.75 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3420 -30 0 0 {name=l48 lab=on2}
C {devices/lab_pin.sym} 3380 0 0 0 {name=l49 lab=w[0]}
C {devices/lab_pin.sym} 3420 30 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 3420 0 0 0 {name=l51 lab=vss}
T {MON4 W=1.75 L=0.15: as MON3} 3460 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3800 0 0 0 {name=Cw1 value="'2e-15*wire'" m=1}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l52 lab=out}
C {devices/lab_pin.sym} 3800 30 0 0 {name=l53 lab=vss}
T {Cw1 2 fF x wire: out to the fine line input} 3830 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MDP W=2 L=0.17 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 570 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l55 lab=tap[31]}
C {devices/lab_pin.sym} 20 630 0 0 {name=l56 lab=dmy}
C {devices/lab_pin.sym} 20 600 0 0 {name=l57 lab=vdd}
T {MDP W=2 L=0.17: dummy stage input on tap 31 so the last step equals the others} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MDN W=1 L=0.17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 0 {name=l58 lab=dmy}
C {devices/lab_pin.sym} -20 800 0 0 {name=l59 lab=tap[31]}
C {devices/lab_pin.sym} 20 830 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 20 800 0 0 {name=l61 lab=vss}
T {MDN W=1 L=0.17: as MDP} 60 790 0 0 0.2 0.2 {}
