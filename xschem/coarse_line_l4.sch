v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_line_l4: level-4 NAND2, y = OR of eight taps} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=b}
C {devices/opin.sym} -600 -220 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP[1:0] W=2.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l7 lab=b,a}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l8 lab=y}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l9 lab=vdd}
T {MP[1:0] W=2.5 L=0.15: rising edge: one pfet per input} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=MN1 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l10 lab=y}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l12 lab=x1}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l13 lab=vss}
T {MN1 W=1.1 L=0.15: stack: falling edge (duty), half of it: a over b} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MN2 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 70 0 0 {name=l14 lab=x1}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 420 130 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 420 100 0 0 {name=l17 lab=vss}
T {MN2 W=1.1 L=0.15: as MN1} 460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MN3 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l18 lab=y}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l20 lab=x2}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l21 lab=vss}
T {MN3 W=1.1 L=0.15: mirror half: b over a, so both inputs see the same internal node} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN4 W=1.1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 70 0 0 {name=l22 lab=x2}
C {devices/lab_pin.sym} 780 100 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 820 130 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l25 lab=vss}
T {MN4 W=1.1 L=0.15: as MN3} 860 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=Cw1 value="'3.5e-15*wire'" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 800 30 0 0 {name=l27 lab=vss}
T {Cw1 3.5 fF x wire: to level 5 across sixteen stages} 830 -10 0 0 0.2 0.2 {}
