v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rx: ref_in receiver. Two CMOS stages, non-inverting. Stage 1 is wide with P/N = 3 so its trip point} -600 -620 0 0 0.2 0.2 {}
T {sits at VDD/2 (0.893 V tt; +37 mV ss, -39 mV ff) and its output edge is set by its own speed, not by} -600 -590 0 0 0.2 0.2 {}
T {the input edge. Delay moves 0.13-0.17 ps per ps of input edge (budget 0.03: open, doc/notes/rx.md).} -600 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_in lab=in}
C {devices/opin.sym} -600 -360 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -600 -320 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p_vss lab=vss}
T {MP1 pfet_01v8 W=12 L=0.15 m=1: P/N = 3: trip at VDD/2 (0.893 V tt, +37 mV ss, -39 mV ff); 6 um fingers} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MP1 W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l1 lab=o1}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdd}
T {MN1 nfet_01v8 W=4 L=0.15 m=1: wide, so o1's edge is set by the stage, not by the input edge; 2 um fingers (1 um fingers: +0.05 ps/ps)} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MN1 W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=o1}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {MP2 pfet_01v8 W=6.5 L=0.15 m=1: driver into 20 fF; 6.5 (not 6) makes rise = fall at tt (duty 50.01 %)} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MP2 W=6.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l11 lab=o1}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l12 lab=vdd}
T {MN2 nfet_01v8 W=2.5 L=0.15 m=1: driver NMOS; FO ~3 from MP1/MN1} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN2 W=2.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l15 lab=o1}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l16 lab=vss}
T {Cw1 2 fF x wire: input wire} -260 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} -300 -100 0 0 {name=Cw1 value="'2e-15*wire'" m=1}
C {devices/lab_pin.sym} -300 -130 0 1 {name=l17 lab=in}
C {devices/lab_pin.sym} -300 -70 0 1 {name=l18 lab=vss}
T {Cw2 1 fF x wire: stage-to-stage wire} 1240 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -100 0 0 {name=Cw2 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l19 lab=o1}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l20 lab=vss}
