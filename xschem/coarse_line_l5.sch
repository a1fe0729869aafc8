v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {coarse_line_l5: level-5 NOR2, y = !(OR of sixteen taps)} -400 -500 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -300 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -600 -260 0 0 {name=p2 lab=b}
C {devices/opin.sym} -600 -220 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -600 -180 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -600 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MP1 W=2.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l6 lab=x1}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l8 lab=y}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l9 lab=vdd}
T {MP1 W=2.8 L=0.15: stack: falling edge (duty), half of it: a under b} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP2 W=2.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l11 lab=b}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l12 lab=x1}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l13 lab=vdd}
T {MP2 W=2.8 L=0.15: as MP1} 60 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP3 W=2.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l14 lab=x2}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l15 lab=b}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l16 lab=y}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l17 lab=vdd}
T {MP3 W=2.8 L=0.15: mirror half: b under a, so both inputs see the same internal node} 460 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=MP4 W=2.8 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -330 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 420 -270 0 0 {name=l20 lab=x2}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l21 lab=vdd}
T {MP4 W=2.8 L=0.15: as MP3} 460 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=MN[1:0] W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 70 0 0 {name=l22 lab=y}
C {devices/lab_pin.sym} 780 100 0 0 {name=l23 lab=b,a}
C {devices/lab_pin.sym} 820 130 0 0 {name=l24 lab=vss}
C {devices/lab_pin.sym} 820 100 0 0 {name=l25 lab=vss}
T {MN[1:0] W=2 L=0.15: rising edge: one nfet per input} 860 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=Cw1 value="'4e-15*wire'" m=1}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 800 30 0 0 {name=l27 lab=vss}
T {Cw1 4 fF x wire: to the output NAND2 at the centre} 830 -10 0 0 0.2 0.2 {}
