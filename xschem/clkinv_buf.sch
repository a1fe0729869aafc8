v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkinv_buf} -100 -320 0 0 0.25 0.25 {}
T {Non-inverting two-stage clock driver of the code register: the fine register's clock off the fine line's output} -100 -290 0 0 0.25 0.25 {}
T {(6 flops and the alive divider, 55 fF) and the strobe retiming clock off the receiver's output (2 flops).} -100 -260 0 0 0.25 0.25 {}
T {Input 4.4 fF on the line: speed of the fine load decides the carry-down window (doc/notes/register.md).} -100 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0b sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0d sig_type=std_logic lab=vdd}
T {MP1 W=2.0 L=0.15: stage 1: 4.4 fF input with MN1 (1.0 gave 161 ps fout to fclk at tt); fan-out 3 into stage 2} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1a sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1d sig_type=std_logic lab=vss}
T {MN1 W=1.0 L=0.15: stage 1, half the PMOS width for equal edges} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP2 W=2.0 L=0.15 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l2a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l2b sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l2c sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 620 0 0 1 {name=l2d sig_type=std_logic lab=vdd}
T {MP2 W=2.0 L=0.15 x4: stage 2: 8 um into 6 flop clocks, div8 and wire (55 fF)} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN2 W=1.0 L=0.15 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l3a sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 30 0 1 {name=l3b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l3c sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 920 0 0 1 {name=l3d sig_type=std_logic lab=vss}
T {MN2 W=1.0 L=0.15 x4: stage 2: 4 um, fall matched to rise} 860 50 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 360 0 0 {name=Cw1 value="'0.5e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l100e sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 0 390 0 0 {name=l100f sig_type=std_logic lab=vss}
T {Cw1 0.5 fF x wire: cell wiring} -40 410 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 360 0 0 {name=Cw2 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l101e sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 390 0 0 {name=l101f sig_type=std_logic lab=vss}
T {Cw2 1 fF x wire: cell wiring (the driven net is the user's)} 260 410 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -90 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vss}
