v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_line: entry-selected coarse delay line, in -> out non-inverting, tap k = entry gate k + k+1 stages.} -800 -900 0 0 0.2 0.2 {}
T {Broadcast driver (two inverters) b = in; entry gates e[k] = NAND2(b, sel[k]); chain z[k] = NAND2(y[k+1], e[k]),} -800 -870 0 0 0.2 0.2 {}
T {y[k] = inverter(z[k]) built as a NAND2 with its second input at vdd; out = z[0]; y[32] = vdd.} -800 -840 0 0 0.2 0.2 {}
T {With in low, b = 0, every e[k] = 1, every z = 0 and every y = 1 whatever sel is: a tap change while in is low moves no node.} -800 -810 0 0 0.2 0.2 {}
T {Only the stages from the selected entry to out toggle. Both chain gates of a pair are the same NAND2 with the same} -800 -780 0 0 0.2 0.2 {}
T {node load, so a pair's rising and falling delays are equal at every corner (fall - rise per pair < 0.1 ps).} -800 -750 0 0 0.2 0.2 {}
T {Stage 0 (entry gate 0 and the NAND2 on out) is s0 = 1.6 times a chain stage so that out's load (fine line input} -800 -720 0 0 0.2 0.2 {}
T {14 fF + register clock 3 fF) is driven like a chain node; every other y and z node carries a MOS load of 0.6 NAND2} -800 -690 0 0 0.2 0.2 {}
T {input so that y[1] (1.6 inputs) loads like the others and the steps stay uniform.} -800 -660 0 0 0.2 0.2 {}
C {devices/ipin.sym} -800 -500 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -800 -460 0 0 {name=p2 lab=sel[31:0]}
C {devices/opin.sym} -800 -420 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -800 -380 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -800 -340 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MD1P W=9 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l2 lab=bi}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l4 lab=vdd}
T {MD1P W=9 L=0.15 nf=2: driver stage 1: input about 20 fF on rx (the detector's rx replica needs the same load); p/n with MD2 sets fall - rise of the fixed part} -40 -250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MD1N W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=bi}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {MD1N W=3.5 L=0.15: driver stage 1, with MD1P} -40 -50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MD2P W=32 L=0.15 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -330 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 -270 0 1 {name=l10 lab=b}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l11 lab=bi}
C {devices/lab_pin.sym} 420 -300 0 1 {name=l12 lab=vdd}
T {MD2P W=32 L=0.15 nf=8: driver stage 2: 32 entry-gate inputs + 25 fF wire (about 135 fF) in about 50 ps at tt} 360 -250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MD2N W=11 L=0.15 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l15 lab=bi}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 lab=vss}
T {MD2N W=11 L=0.15 nf=4: driver stage 2, with MD2P} 360 -50 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 -200 0 0 {name=Cwb value="'25e-15*wire'" m=1}
C {devices/lab_pin.sym} 800 -230 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 800 -170 0 0 {name=l18 lab=vss}
T {Cwb 25e-15 F x wire: broadcast net along the 32 entry gates, about 130 um} 760 -150 0 0 0.12 0.12 {}
C {devices/capa.sym} 1000 -200 0 0 {name=Cwbi value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1000 -230 0 0 {name=l19 lab=bi}
C {devices/lab_pin.sym} 1000 -170 0 0 {name=l20 lab=vss}
T {Cwbi 1e-15 F x wire: between the driver stages} 960 -150 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MEP[31:1] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 20 230 0 1 {name=l22 lab=e[31:1]}
C {devices/lab_pin.sym} -20 200 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 20 200 0 1 {name=l24 lab=vdd}
T {MEP[31:1] W=1 L=0.15: entry pull-up: e rises on in falling; equal to MEN for fall - rise} -40 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MEQ[31:1] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 230 0 1 {name=l26 lab=e[31:1]}
C {devices/lab_pin.sym} 380 200 0 0 {name=l27 lab=sel[31:1]}
C {devices/lab_pin.sym} 420 200 0 1 {name=l28 lab=vdd}
T {MEQ[31:1] W=1 L=0.15: holds e = 1 when not selected (static)} 360 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MEN[31:1] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 1 {name=l29 lab=e[31:1]}
C {devices/lab_pin.sym} 20 430 0 1 {name=l30 lab=ex[31:1]}
C {devices/lab_pin.sym} -20 400 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 20 400 0 1 {name=l32 lab=vss}
T {MEN[31:1] W=1 L=0.15: b on top: a sel change with b = 0 moves only ex, never e; 1.0 um drives the chain NAND2's e input in about 35 ps} -40 450 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MES[31:1] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 370 0 1 {name=l33 lab=ex[31:1]}
C {devices/lab_pin.sym} 420 430 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 380 400 0 0 {name=l35 lab=sel[31:1]}
C {devices/lab_pin.sym} 420 400 0 1 {name=l36 lab=vss}
T {MES[31:1] W=1 L=0.15: select, static; holds ex at 0 when selected} 360 450 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MEP0 W=1.75 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 820 230 0 1 {name=l38 lab=e[0]}
C {devices/lab_pin.sym} 780 200 0 0 {name=l39 lab=b}
C {devices/lab_pin.sym} 820 200 0 1 {name=l40 lab=vdd}
T {MEP0 W=1.75 L=0.15: entry gate 0 pull-up, wider than s0 x MEP: sets fall - rise of tap 0 alone (its path through stage 0's e input differs)} 760 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MEQ0 W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l42 lab=e[0]}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l43 lab=sel[0]}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l44 lab=vdd}
T {MEQ0 W=1.6 L=0.15: s0 x MEQ} 1160 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MEN0 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 370 0 1 {name=l45 lab=e[0]}
C {devices/lab_pin.sym} 820 430 0 1 {name=l46 lab=ex0}
C {devices/lab_pin.sym} 780 400 0 0 {name=l47 lab=b}
C {devices/lab_pin.sym} 820 400 0 1 {name=l48 lab=vss}
T {MEN0 W=1.6 L=0.15: s0 x MEN} 760 450 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MES0 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l49 lab=ex0}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l50 lab=vss}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l51 lab=sel[0]}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l52 lab=vss}
T {MES0 W=1.6 L=0.15: s0 x MES} 1160 450 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MLE0 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 570 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1620 630 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l55 lab=e[0]}
C {devices/lab_pin.sym} 1620 600 0 1 {name=l56 lab=vss}
T {MLE0 W=1.1 L=0.15: trim load on e[0]: out is heavier than s0 chain nodes, so entry 0 is slowed to make step 1 = step k} 1560 650 0 0 0.12 0.12 {}
C {devices/capa.sym} 1600 300 0 0 {name=Cwe[31:0] value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1600 270 0 0 {name=l57 lab=e[31:0]}
C {devices/lab_pin.sym} 1600 330 0 0 {name=l58 lab=vss}
T {Cwe[31:0] 1e-15 F x wire: entry gate to its chain NAND2} 1560 350 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MNP[31:1] W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 20 830 0 1 {name=l60 lab=z[31:1]}
C {devices/lab_pin.sym} -20 800 0 0 {name=l61 lab=vdd,y[31:2]}
C {devices/lab_pin.sym} 20 800 0 1 {name=l62 lab=vdd}
T {MNP[31:1] W=1.2 L=0.15: chain pull-up; with MNN/MNS and the node loads sets the step (118 ps tt); pfet/nfet for equal drive both ways} -40 850 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MNQ[31:1] W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 770 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 420 830 0 1 {name=l64 lab=z[31:1]}
C {devices/lab_pin.sym} 380 800 0 0 {name=l65 lab=e[31:1]}
C {devices/lab_pin.sym} 420 800 0 1 {name=l66 lab=vdd}
T {MNQ[31:1] W=1.2 L=0.15: entry pull-up: z rises here when tap k is selected; equal to MNP} 360 850 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNN[31:1] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l67 lab=z[31:1]}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l68 lab=nx[31:1]}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l69 lab=vdd,y[31:2]}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l70 lab=vss}
T {MNN[31:1] W=1 L=0.15: chain input on top: nx is held at 0 by e = 1 in a passing stage} -40 1050 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNS[31:1] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l71 lab=nx[31:1]}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l73 lab=e[31:1]}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l74 lab=vss}
T {MNS[31:1] W=1 L=0.15: entry input at the bottom; equal to MNN} 360 1050 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MNP0 W=1.92 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 770 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 830 0 1 {name=l76 lab=out}
C {devices/lab_pin.sym} 780 800 0 0 {name=l77 lab=y[1]}
C {devices/lab_pin.sym} 820 800 0 1 {name=l78 lab=vdd}
T {MNP0 W=1.92 L=0.15: stage 0: s0 = 1.6 x MNP, drives out (about 17 fF) like a chain node} 760 850 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MNQ0 W=1.92 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1220 830 0 1 {name=l80 lab=out}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l81 lab=e[0]}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l82 lab=vdd}
T {MNQ0 W=1.92 L=0.15: s0 x MNQ} 1160 850 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNN0 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 970 0 1 {name=l83 lab=out}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l84 lab=nx0}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l85 lab=y[1]}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l86 lab=vss}
T {MNN0 W=1.6 L=0.15: s0 x MNN} 760 1050 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNS0 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l87 lab=nx0}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l89 lab=e[0]}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l90 lab=vss}
T {MNS0 W=1.6 L=0.15: s0 x MNS} 1160 1050 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MIP[31:1] W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l92 lab=y[31:1]}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l93 lab=z[31:1]}
C {devices/lab_pin.sym} 20 1400 0 1 {name=l94 lab=vdd}
T {MIP[31:1] W=1.2 L=0.15: pair's second gate: the same NAND2 as the chain gate, so rise = fall per pair at every corner} -40 1450 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=MIQ[31:1] W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1370 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 420 1430 0 1 {name=l96 lab=y[31:1]}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 420 1400 0 1 {name=l98 lab=vdd}
T {MIQ[31:1] W=1.2 L=0.15: off (gate at vdd): the drain load of MNQ's copy on y, for equal node loads} 360 1450 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=MIN[31:1] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l99 lab=y[31:1]}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l100 lab=ix[31:1]}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l101 lab=z[31:1]}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l102 lab=vss}
T {MIN[31:1] W=1 L=0.15: as MNN} -40 1650 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MIS[31:1] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1570 0 1 {name=l103 lab=ix[31:1]}
C {devices/lab_pin.sym} 420 1630 0 1 {name=l104 lab=vss}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 420 1600 0 1 {name=l106 lab=vss}
T {MIS[31:1] W=1 L=0.15: as MNS, gate at vdd: the stack of the chain gate} 360 1650 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MLY[31:2] W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l109 lab=y[31:2]}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l110 lab=vdd}
T {MLY[31:2] W=1.6 L=0.15: MOS load: (s0 - 1) NAND2 inputs, so y[k] loads like y[1] (s0 inputs); sets step 1 = step k} -40 2050 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2000 0 0 {name=MLZ[31:1] W=1.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l113 lab=z[31:1]}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l114 lab=vdd}
T {MLZ[31:1] W=1.6 L=0.15: MOS load equal to MLY: z and y nodes load alike (rise = fall)} 360 2050 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 2000 0 0 {name=Cwz[31:1] value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 800 1970 0 0 {name=l115 lab=z[31:1]}
C {devices/lab_pin.sym} 800 2030 0 0 {name=l116 lab=vss}
T {Cwz[31:1] 1e-15 F x wire: NAND2 to the pair's second gate} 760 2050 0 0 0.12 0.12 {}
C {devices/capa.sym} 1000 2000 0 0 {name=Cwy[31:1] value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1000 1970 0 0 {name=l117 lab=y[31:1]}
C {devices/lab_pin.sym} 1000 2030 0 0 {name=l118 lab=vss}
T {Cwy[31:1] 1e-15 F x wire: pair to the next stage} 960 2050 0 0 0.12 0.12 {}
C {devices/capa.sym} 1200 2000 0 0 {name=Cwo value="'2e-15*wire'" m=1}
C {devices/lab_pin.sym} 1200 1970 0 0 {name=l119 lab=out}
C {devices/lab_pin.sym} 1200 2030 0 0 {name=l120 lab=vss}
T {Cwo 2e-15 F x wire: out to the fine line input} 1160 2050 0 0 0.12 0.12 {}
