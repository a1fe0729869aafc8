v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkinv} -100 -260 0 0 0.25 0.25 {}
T {Clock inverter for up to 40 TSPC flop clock inputs (280 fF with their wiring): three inverters tapered by about 4, so its input is 2.4 fF.} -100 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MP1 W=1.26 L=0.15: stage 1: 2.4 fF input, so a retiming flop drives it at full speed} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 W=0.63 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MN1 W=0.63 L=0.15: stage 1} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 W=1.68 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MP2 W=1.68 L=0.15 x4: stage 2: fan-out 4} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=3 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MN2 W=0.84 L=0.15 x3: stage 2} 860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MP3 W=1.68 L=0.15 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {MP3 W=1.68 L=0.15 x16: stage 3: 27 um for 40 flop clocks (5.5 fF each) + 60 fF wiring = 280 fF, about 200 ps edges at ss} 1160 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=12 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MN3 W=0.84 L=0.15 x12: stage 3: 10 um, fall matched to rise} -40 310 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 520 0 0 {name=Cw1 value="'0.5e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 490 0 0 {name=l25 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 0 550 0 0 {name=l26 sig_type=std_logic lab=vss}
T {Cw1 0.5 fF x wire: cell wiring} -40 570 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 520 0 0 {name=Cw2 value="'2e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 490 0 0 {name=l27 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 300 550 0 0 {name=l28 sig_type=std_logic lab=vss}
T {Cw2 2 fF x wire: cell wiring} 260 570 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 520 0 0 {name=Cw3 value="'2e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 490 0 0 {name=l29 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 550 0 0 {name=l30 sig_type=std_logic lab=vss}
T {Cw3 2 fF x wire: cell wiring (the clock net itself is the user's)} 560 570 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -90 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vss}
