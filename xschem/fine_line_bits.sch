v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_line_bits: the six code bits into the line. fb[k] = !f[k] through ONE inverter I3 (equal on every bit), ft[k] = f[k]
through two, I1 -> nb[k] -> I2 -> ft[k] (I1 equal on every bit, I2 sized for its line), so that each f[k] sees the same load
(I1 + I3) and its bits reach the banks one or two stages after the register's latch (release 2 part 5; the three
inverters in series, ft then fb from ft, took 187 ps to fb[5] at ss). ft[k] drives the nmos gates of the units and the keepers
of bank lo, fb[k] the pmos gates and the keepers of bank hi: 1.5 minimum gates a unit on each line.} -200 -300 0 0 0.2 0.2 {}
T {bit 0} -20 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1_0 W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=nb0}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=f[0]}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {MP1_0: I1, equal on every bit} 60 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=MN1_0 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 10 0 1 {name=l5 lab=nb0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 40 0 0 {name=l7 lab=f[0]}
C {devices/lab_pin.sym} 20 40 0 1 {name=l8 lab=vss}
T {MN1_0: I1} 60 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 160 0 0 {name=MP2_0 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 20 190 0 1 {name=l10 lab=ft[0]}
C {devices/lab_pin.sym} -20 160 0 0 {name=l11 lab=nb0}
C {devices/lab_pin.sym} 20 160 0 1 {name=l12 lab=vdd}
T {MP2_0: I2 drives ft[0]: 1 units} 60 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN2_0 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l13 lab=ft[0]}
C {devices/lab_pin.sym} 20 290 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l15 lab=nb0}
C {devices/lab_pin.sym} 20 260 0 1 {name=l16 lab=vss}
T {MN2_0: I2} 60 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 380 0 0 {name=MP3_0 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 350 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 20 410 0 1 {name=l18 lab=fb[0]}
C {devices/lab_pin.sym} -20 380 0 0 {name=l19 lab=f[0]}
C {devices/lab_pin.sym} 20 380 0 1 {name=l20 lab=vdd}
T {MP3_0: I3 (from f) drives fb[0]: 1 units} 60 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN3_0 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 450 0 1 {name=l21 lab=fb[0]}
C {devices/lab_pin.sym} 20 510 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} -20 480 0 0 {name=l23 lab=f[0]}
C {devices/lab_pin.sym} 20 480 0 1 {name=l24 lab=vss}
T {MN3_0: I3} 60 470 0 0 0.15 0.15 {}
T {bit 1} 280 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -60 0 0 {name=MP1_1 W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -90 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l26 lab=nb1}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l27 lab=f[1]}
C {devices/lab_pin.sym} 320 -60 0 1 {name=l28 lab=vdd}
T {MP1_1: I1, equal on every bit} 360 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 40 0 0 {name=MN1_1 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 10 0 1 {name=l29 lab=nb1}
C {devices/lab_pin.sym} 320 70 0 1 {name=l30 lab=vss}
C {devices/lab_pin.sym} 280 40 0 0 {name=l31 lab=f[1]}
C {devices/lab_pin.sym} 320 40 0 1 {name=l32 lab=vss}
T {MN1_1: I1} 360 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 160 0 0 {name=MP2_1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 130 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 320 190 0 1 {name=l34 lab=ft[1]}
C {devices/lab_pin.sym} 280 160 0 0 {name=l35 lab=nb1}
C {devices/lab_pin.sym} 320 160 0 1 {name=l36 lab=vdd}
T {MP2_1: I2 drives ft[1]: 2 units} 360 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MN2_1 W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l37 lab=ft[1]}
C {devices/lab_pin.sym} 320 290 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=l39 lab=nb1}
C {devices/lab_pin.sym} 320 260 0 1 {name=l40 lab=vss}
T {MN2_1: I2} 360 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 380 0 0 {name=MP3_1 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 350 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 320 410 0 1 {name=l42 lab=fb[1]}
C {devices/lab_pin.sym} 280 380 0 0 {name=l43 lab=f[1]}
C {devices/lab_pin.sym} 320 380 0 1 {name=l44 lab=vdd}
T {MP3_1: I3 (from f) drives fb[1]: 2 units} 360 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=MN3_1 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 450 0 1 {name=l45 lab=fb[1]}
C {devices/lab_pin.sym} 320 510 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 280 480 0 0 {name=l47 lab=f[1]}
C {devices/lab_pin.sym} 320 480 0 1 {name=l48 lab=vss}
T {MN3_1: I3} 360 470 0 0 0.15 0.15 {}
T {bit 2} 580 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MP1_2 W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l50 lab=nb2}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l51 lab=f[2]}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l52 lab=vdd}
T {MP1_2: I1, equal on every bit} 660 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MN1_2 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 10 0 1 {name=l53 lab=nb2}
C {devices/lab_pin.sym} 620 70 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 580 40 0 0 {name=l55 lab=f[2]}
C {devices/lab_pin.sym} 620 40 0 1 {name=l56 lab=vss}
T {MN1_2: I1} 660 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 160 0 0 {name=MP2_2 W=1.3 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 130 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 620 190 0 1 {name=l58 lab=ft[2]}
C {devices/lab_pin.sym} 580 160 0 0 {name=l59 lab=nb2}
C {devices/lab_pin.sym} 620 160 0 1 {name=l60 lab=vdd}
T {MP2_2: I2 drives ft[2]: 4 units} 660 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MN2_2 W=0.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l61 lab=ft[2]}
C {devices/lab_pin.sym} 620 290 0 1 {name=l62 lab=vss}
C {devices/lab_pin.sym} 580 260 0 0 {name=l63 lab=nb2}
C {devices/lab_pin.sym} 620 260 0 1 {name=l64 lab=vss}
T {MN2_2: I2} 660 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 380 0 0 {name=MP3_2 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 350 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 620 410 0 1 {name=l66 lab=fb[2]}
C {devices/lab_pin.sym} 580 380 0 0 {name=l67 lab=f[2]}
C {devices/lab_pin.sym} 620 380 0 1 {name=l68 lab=vdd}
T {MP3_2: I3 (from f) drives fb[2]: 4 units} 660 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MN3_2 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 450 0 1 {name=l69 lab=fb[2]}
C {devices/lab_pin.sym} 620 510 0 1 {name=l70 lab=vss}
C {devices/lab_pin.sym} 580 480 0 0 {name=l71 lab=f[2]}
C {devices/lab_pin.sym} 620 480 0 1 {name=l72 lab=vss}
T {MN3_2: I3} 660 470 0 0 0.15 0.15 {}
T {bit 3} 880 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -60 0 0 {name=MP1_3 W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -90 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l74 lab=nb3}
C {devices/lab_pin.sym} 880 -60 0 0 {name=l75 lab=f[3]}
C {devices/lab_pin.sym} 920 -60 0 1 {name=l76 lab=vdd}
T {MP1_3: I1, equal on every bit} 960 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 40 0 0 {name=MN1_3 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 10 0 1 {name=l77 lab=nb3}
C {devices/lab_pin.sym} 920 70 0 1 {name=l78 lab=vss}
C {devices/lab_pin.sym} 880 40 0 0 {name=l79 lab=f[3]}
C {devices/lab_pin.sym} 920 40 0 1 {name=l80 lab=vss}
T {MN1_3: I1} 960 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 160 0 0 {name=MP2_3 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 130 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 920 190 0 1 {name=l82 lab=ft[3]}
C {devices/lab_pin.sym} 880 160 0 0 {name=l83 lab=nb3}
C {devices/lab_pin.sym} 920 160 0 1 {name=l84 lab=vdd}
T {MP2_3: I2 drives ft[3]: 8 units} 960 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MN2_3 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l85 lab=ft[3]}
C {devices/lab_pin.sym} 920 290 0 1 {name=l86 lab=vss}
C {devices/lab_pin.sym} 880 260 0 0 {name=l87 lab=nb3}
C {devices/lab_pin.sym} 920 260 0 1 {name=l88 lab=vss}
T {MN2_3: I2} 960 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 380 0 0 {name=MP3_3 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 350 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 920 410 0 1 {name=l90 lab=fb[3]}
C {devices/lab_pin.sym} 880 380 0 0 {name=l91 lab=f[3]}
C {devices/lab_pin.sym} 920 380 0 1 {name=l92 lab=vdd}
T {MP3_3: I3 (from f) drives fb[3]: 8 units} 960 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MN3_3 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 450 0 1 {name=l93 lab=fb[3]}
C {devices/lab_pin.sym} 920 510 0 1 {name=l94 lab=vss}
C {devices/lab_pin.sym} 880 480 0 0 {name=l95 lab=f[3]}
C {devices/lab_pin.sym} 920 480 0 1 {name=l96 lab=vss}
T {MN3_3: I3} 960 470 0 0 0.15 0.15 {}
T {bit 4} 1180 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -60 0 0 {name=MP1_4 W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -90 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l98 lab=nb4}
C {devices/lab_pin.sym} 1180 -60 0 0 {name=l99 lab=f[4]}
C {devices/lab_pin.sym} 1220 -60 0 1 {name=l100 lab=vdd}
T {MP1_4: I1, equal on every bit} 1260 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 40 0 0 {name=MN1_4 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 10 0 1 {name=l101 lab=nb4}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1180 40 0 0 {name=l103 lab=f[4]}
C {devices/lab_pin.sym} 1220 40 0 1 {name=l104 lab=vss}
T {MN1_4: I1} 1260 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=MP2_4 W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l106 lab=ft[4]}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l107 lab=nb4}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l108 lab=vdd}
T {MP2_4: I2 drives ft[4]: 16 units} 1260 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MN2_4 W=2.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l109 lab=ft[4]}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l110 lab=vss}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l111 lab=nb4}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l112 lab=vss}
T {MN2_4: I2} 1260 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 380 0 0 {name=MP3_4 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1220 410 0 1 {name=l114 lab=fb[4]}
C {devices/lab_pin.sym} 1180 380 0 0 {name=l115 lab=f[4]}
C {devices/lab_pin.sym} 1220 380 0 1 {name=l116 lab=vdd}
T {MP3_4: I3 (from f) drives fb[4]: 16 units} 1260 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MN3_4 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 450 0 1 {name=l117 lab=fb[4]}
C {devices/lab_pin.sym} 1220 510 0 1 {name=l118 lab=vss}
C {devices/lab_pin.sym} 1180 480 0 0 {name=l119 lab=f[4]}
C {devices/lab_pin.sym} 1220 480 0 1 {name=l120 lab=vss}
T {MN3_4: I3} 1260 470 0 0 0.15 0.15 {}
T {bit 5} 1480 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -60 0 0 {name=MP1_5 W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 -90 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l122 lab=nb5}
C {devices/lab_pin.sym} 1480 -60 0 0 {name=l123 lab=f[5]}
C {devices/lab_pin.sym} 1520 -60 0 1 {name=l124 lab=vdd}
T {MP1_5: I1, equal on every bit} 1560 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 40 0 0 {name=MN1_5 W=1.4 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 10 0 1 {name=l125 lab=nb5}
C {devices/lab_pin.sym} 1520 70 0 1 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1480 40 0 0 {name=l127 lab=f[5]}
C {devices/lab_pin.sym} 1520 40 0 1 {name=l128 lab=vss}
T {MN1_5: I1} 1560 30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 160 0 0 {name=MP2_5 W=7.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 130 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1520 190 0 1 {name=l130 lab=ft[5]}
C {devices/lab_pin.sym} 1480 160 0 0 {name=l131 lab=nb5}
C {devices/lab_pin.sym} 1520 160 0 1 {name=l132 lab=vdd}
T {MP2_5: I2 drives ft[5]: 32 units} 1560 150 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 260 0 0 {name=MN2_5 W=3.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l133 lab=ft[5]}
C {devices/lab_pin.sym} 1520 290 0 1 {name=l134 lab=vss}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l135 lab=nb5}
C {devices/lab_pin.sym} 1520 260 0 1 {name=l136 lab=vss}
T {MN2_5: I2} 1560 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 380 0 0 {name=MP3_5 W=2.4 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 350 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1520 410 0 1 {name=l138 lab=fb[5]}
C {devices/lab_pin.sym} 1480 380 0 0 {name=l139 lab=f[5]}
C {devices/lab_pin.sym} 1520 380 0 1 {name=l140 lab=vdd}
T {MP3_5: I3 (from f) drives fb[5]: 32 units} 1560 370 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 480 0 0 {name=MN3_5 W=1.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l141 lab=fb[5]}
C {devices/lab_pin.sym} 1520 510 0 1 {name=l142 lab=vss}
C {devices/lab_pin.sym} 1480 480 0 0 {name=l143 lab=f[5]}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l144 lab=vss}
T {MN3_5: I3} 1560 470 0 0 0.15 0.15 {}
T {MN1/MP1 1.4/2.2 every bit, MN3/MP3 1.6/2.4 every bit: each f[k] sees I1 + I3 (3.6 + 4.0 um of gate), equal on all six (RV4).
MN3/MP3 (fb = !f, one stage): sized for bit 5's line (48 minimum gates and 2.6 fF). A connect at the load's rails goes through
fb falling in bank lo (node a high) and ft rising in bank hi (node b low); a release needs fb high AND ft low, so all four edges
count: 1.0/2.5 left the connect of bit 5 last (fb[5] 266-273 ps, ft[5] 298-304 ps after fout at ss; carry down first edge -3.7 LSB),
I1 1.1/1.9 with I3 1.4/2.2 still 10-15 ps late there (-1.4 LSB).
MN2/MP2 (nmos per bit 0.6 0.6 0.8 1.2 2.2 3.6; pmos 1.0 1.0 1.3 2.0 4.0 7.0): ft[k] carries only its units and wire (no I3 now);
tapered from I1 (nb5 carries 10.6 um). Design-time runs of the fine register into this line at ss, 2026-12-21 (fine_line notes,
release 2 part 5).} -200 600 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 40 0 0 {name=p1 lab=f[5:0]}
C {devices/opin.sym} -400 80 0 0 {name=p2 lab=ft[5:0]}
C {devices/opin.sym} -400 120 0 0 {name=p3 lab=fb[5:0]}
C {devices/iopin.sym} -400 160 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -400 200 0 0 {name=p5 lab=vss}
