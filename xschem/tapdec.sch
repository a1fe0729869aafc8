v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tapdec: 5-to-32 one-hot decoder beside the coarse line, static CMOS. sel[k] = 1 for tap == k.} -800 -900 0 0 0.2 0.2 {}
T {tapn = ~tap comes from the code register (each tap latch's other node); a_n[i] = NAND2 of tap[1:0] or tapn[1:0] (active low, i = tap[1:0]);} -800 -870 0 0 0.2 0.2 {}
T {b_n[j] = NAND3 of tap[4:2] or tapn[4:2] (active low, j = tap[4:2]); sel[4j+i] = NOR2(a_n[i], b_n[j]).} -800 -840 0 0 0.2 0.2 {}
T {Two gate levels from either polarity of a tap bit to sel (release 2 part 4: the input inverters, a third level, went to the register).} -800 -810 0 0 0.2 0.2 {}
C {devices/ipin.sym} -800 -500 0 0 {name=p1 lab=tap[4:0]}
C {devices/ipin.sym} -800 -480 0 0 {name=p5 lab=tapn[4:0]}
C {devices/opin.sym} -800 -460 0 0 {name=p2 lab=sel[31:0]}
C {devices/iopin.sym} -800 -420 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -800 -380 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAP1[3:0] W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=a_n[3:0]}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=tap[1],tap[1],tapn[1],tapn[1]}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
T {MAP1[3:0] W=6 L=0.15: predecoder A pull-up: a_n drives 8 NOR2 inputs (4.8 um each) + 8 fF wire, about 65 fF} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MAP0[3:0] W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 420 30 0 1 {name=l14 lab=a_n[3:0]}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=tap[0],tapn[0],tap[0],tapn[0]}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=vdd}
T {MAP0[3:0] W=6 L=0.15: as MAP1} 360 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MAN1[3:0] W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 170 0 1 {name=l17 lab=a_n[3:0]}
C {devices/lab_pin.sym} 20 230 0 1 {name=l18 lab=ax[3:0]}
C {devices/lab_pin.sym} -20 200 0 0 {name=l19 lab=tap[1],tap[1],tapn[1],tapn[1]}
C {devices/lab_pin.sym} 20 200 0 1 {name=l20 lab=vss}
T {MAN1[3:0] W=4 L=0.15: stack of two: a_n falls about as fast as it rises} -40 250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MAN0[3:0] W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 170 0 1 {name=l21 lab=ax[3:0]}
C {devices/lab_pin.sym} 420 230 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l23 lab=tap[0],tapn[0],tap[0],tapn[0]}
C {devices/lab_pin.sym} 420 200 0 1 {name=l24 lab=vss}
T {MAN0[3:0] W=4 L=0.15: as MAN1} 360 250 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 100 0 0 {name=Cwa[3:0] value="'8e-15*wire'" m=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l25 lab=a_n[3:0]}
C {devices/lab_pin.sym} 800 130 0 0 {name=l26 lab=vss}
T {Cwa[3:0] 8e-15 F x wire: a_n runs past 8 of the 32 NOR2s, about 60 um} 760 150 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MBP4[7:0] W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 470 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 20 530 0 1 {name=l28 lab=b_n[7:0]}
C {devices/lab_pin.sym} -20 500 0 0 {name=l29 lab=tap[4],tap[4],tap[4],tap[4],tapn[4],tapn[4],tapn[4],tapn[4]}
C {devices/lab_pin.sym} 20 500 0 1 {name=l30 lab=vdd}
T {MBP4[7:0] W=3 L=0.15: predecoder B pull-up: b_n drives 4 NOR2 inputs + 5 fF wire, about 35 fF} -40 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 500 0 0 {name=MBP3[7:0] W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 470 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 420 530 0 1 {name=l32 lab=b_n[7:0]}
C {devices/lab_pin.sym} 380 500 0 0 {name=l33 lab=tap[3],tap[3],tapn[3],tapn[3],tap[3],tap[3],tapn[3],tapn[3]}
C {devices/lab_pin.sym} 420 500 0 1 {name=l34 lab=vdd}
T {MBP3[7:0] W=3 L=0.15: as MBP4} 360 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 500 0 0 {name=MBP2[7:0] W=3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 470 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 820 530 0 1 {name=l36 lab=b_n[7:0]}
C {devices/lab_pin.sym} 780 500 0 0 {name=l37 lab=tap[2],tapn[2],tap[2],tapn[2],tap[2],tapn[2],tap[2],tapn[2]}
C {devices/lab_pin.sym} 820 500 0 1 {name=l38 lab=vdd}
T {MBP2[7:0] W=3 L=0.15: as MBP4} 760 550 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MBN4[7:0] W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l39 lab=b_n[7:0]}
C {devices/lab_pin.sym} 20 730 0 1 {name=l40 lab=bx[7:0]}
C {devices/lab_pin.sym} -20 700 0 0 {name=l41 lab=tap[4],tap[4],tap[4],tap[4],tapn[4],tapn[4],tapn[4],tapn[4]}
C {devices/lab_pin.sym} 20 700 0 1 {name=l42 lab=vss}
T {MBN4[7:0] W=4 L=0.15: stack of three: b_n falls about as fast as it rises} -40 750 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MBN3[7:0] W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 670 0 1 {name=l43 lab=bx[7:0]}
C {devices/lab_pin.sym} 420 730 0 1 {name=l44 lab=by[7:0]}
C {devices/lab_pin.sym} 380 700 0 0 {name=l45 lab=tap[3],tap[3],tapn[3],tapn[3],tap[3],tap[3],tapn[3],tapn[3]}
C {devices/lab_pin.sym} 420 700 0 1 {name=l46 lab=vss}
T {MBN3[7:0] W=4 L=0.15: as MBN4} 360 750 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=MBN2[7:0] W=4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 670 0 1 {name=l47 lab=by[7:0]}
C {devices/lab_pin.sym} 820 730 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 780 700 0 0 {name=l49 lab=tap[2],tapn[2],tap[2],tapn[2],tap[2],tapn[2],tap[2],tapn[2]}
C {devices/lab_pin.sym} 820 700 0 1 {name=l50 lab=vss}
T {MBN2[7:0] W=4 L=0.15: as MBN4} 760 750 0 0 0.12 0.12 {}
C {devices/capa.sym} 1200 600 0 0 {name=Cwb[7:0] value="'5e-15*wire'" m=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l51 lab=b_n[7:0]}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l52 lab=vss}
T {Cwb[7:0] 5e-15 F x wire: b_n runs past 4 NOR2s, about 30 um} 1160 650 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MSPA[31:0] W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 970 0 1 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l54 lab=sx[31:0]}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l55 lab=a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0]}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l56 lab=vdd}
T {MSPA[31:0] W=3.6 L=0.15: NOR2 pull-up, stack of two: sel rises into an entry gate's select input (2 um) + 3 fF wire; wider pfets load a_n and b_n more than they gain} -40 1050 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MSPB[31:0] W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 970 0 1 {name=l57 lab=sx[31:0]}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l58 lab=sel[31:0]}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l59 lab=b_n[7],b_n[7],b_n[7],b_n[7],b_n[6],b_n[6],b_n[6],b_n[6],b_n[5],b_n[5],b_n[5],b_n[5],b_n[4],b_n[4],b_n[4],b_n[4],b_n[3],b_n[3],b_n[3],b_n[3],b_n[2],b_n[2],b_n[2],b_n[2],b_n[1],b_n[1],b_n[1],b_n[1],b_n[0],b_n[0],b_n[0],b_n[0]}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l60 lab=vdd}
T {MSPB[31:0] W=3.6 L=0.15: as MSPA} 360 1050 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MSNA[31:0] W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1170 0 1 {name=l61 lab=sel[31:0]}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l63 lab=a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0],a_n[3],a_n[2],a_n[1],a_n[0]}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l64 lab=vss}
T {MSNA[31:0] W=1.2 L=0.15: NOR2 pull-down, one of two in parallel: sel falls about as fast as it rises} -40 1250 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MSNB[31:0] W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l65 lab=sel[31:0]}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l67 lab=b_n[7],b_n[7],b_n[7],b_n[7],b_n[6],b_n[6],b_n[6],b_n[6],b_n[5],b_n[5],b_n[5],b_n[5],b_n[4],b_n[4],b_n[4],b_n[4],b_n[3],b_n[3],b_n[3],b_n[3],b_n[2],b_n[2],b_n[2],b_n[2],b_n[1],b_n[1],b_n[1],b_n[1],b_n[0],b_n[0],b_n[0],b_n[0]}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l68 lab=vss}
T {MSNB[31:0] W=1.2 L=0.15: as MSNA} 360 1250 0 0 0.12 0.12 {}
C {devices/capa.sym} 800 1100 0 0 {name=Cws[31:0] value="'3e-15*wire'" m=1}
C {devices/lab_pin.sym} 800 1070 0 0 {name=l69 lab=sel[31:0]}
C {devices/lab_pin.sym} 800 1130 0 0 {name=l70 lab=vss}
T {Cws[31:0] 3e-15 F x wire: decoder to its entry gate, about 20 um} 760 1150 0 0 0.12 0.12 {}
