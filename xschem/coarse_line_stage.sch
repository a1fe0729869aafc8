v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_line_stage: one delay stage (inverter pair in -> tap, mid-node load) and its select NAND2, nd = !(sel & tap)} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=sel}
C {devices/opin.sym} -600 -220 0 0 {name=p3 lab=tap}
C {devices/opin.sym} -600 -180 0 0 {name=p4 lab=nd}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -600 -100 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MAP W=2 L=0.17 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l8 lab=in}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l10 lab=vdd}
T {MAP W=2 L=0.17: 2x MAN's W: near-equal rise and fall} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MAN W=1 L=0.17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 0 {name=l11 lab=mid}
C {devices/lab_pin.sym} -20 100 0 0 {name=l12 lab=in}
C {devices/lab_pin.sym} 20 130 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l14 lab=vss}
T {MAN W=1 L=0.17: with the node loads sets the step (92 ps tt, 71 ff); L = 0.17 for flicker, 2x min is too slow} 60 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=MBP W=2 L=0.17 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l16 lab=mid}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l17 lab=tap}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l18 lab=vdd}
T {MBP W=2 L=0.17: equal to MAP: the pair's rise and fall delays match} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MBN W=1 L=0.17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 70 0 0 {name=l19 lab=tap}
C {devices/lab_pin.sym} 580 100 0 0 {name=l20 lab=mid}
C {devices/lab_pin.sym} 620 130 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 100 0 0 {name=l22 lab=vss}
T {MBN W=1 L=0.17: equal to MAN} 660 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MC W=1.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 370 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l24 lab=mid}
C {devices/lab_pin.sym} 20 430 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 20 400 0 0 {name=l26 lab=vdd}
T {MC W=1.8 L=0.15: mid-node load: pfet cap replicating the NAND2 input on tap, so C(mid) = C(tap) and rise = fall at every corner} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MP1 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l28 lab=tap}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l29 lab=nd}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l30 lab=vdd}
T {MP1 W=1.2 L=0.15: tap pull-up: falling edge; sets most of the tap load} 1260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -300 0 0 {name=MP2 W=1.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l32 lab=sel}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l33 lab=nd}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l34 lab=vdd}
T {MP2 W=1.2 L=0.15: holds nd high when not selected} 1260 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN1 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l35 lab=nd}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l36 lab=tap}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l37 lab=x}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l38 lab=vss}
T {MN1 W=0.64 L=0.15: tap on top of the stack: x stays at 0 when selected} 1260 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MN2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l39 lab=x}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l40 lab=sel}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l42 lab=vss}
T {MN2 W=1 L=0.15: select, static} 1260 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 400 0 0 {name=Cw1 value="'0.5e-15*wire'" m=1}
C {devices/lab_pin.sym} 400 370 0 0 {name=l43 lab=mid}
C {devices/lab_pin.sym} 400 430 0 0 {name=l44 lab=vss}
T {Cw1 0.5 fF x wire: link between the two inverters} 430 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 400 0 0 {name=Cw2 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 800 370 0 0 {name=l45 lab=tap}
C {devices/lab_pin.sym} 800 430 0 0 {name=l46 lab=vss}
T {Cw2 1 fF x wire: tap to the next stage and to the NAND2} 830 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 400 0 0 {name=Cw3 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1600 370 0 0 {name=l47 lab=nd}
C {devices/lab_pin.sym} 1600 430 0 0 {name=l48 lab=vss}
T {Cw3 1 fF x wire: NAND2 output to the level-2 NAND2 of two stages} 1630 390 0 0 0.2 0.2 {}
