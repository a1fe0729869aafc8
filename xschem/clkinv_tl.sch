v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkinv_tl} -100 -320 0 0 0.25 0.25 {}
T {Clocks of the tap latches: p = !in (in the receiver's output: an inverter that always switches, 8.8 fF),} -100 -290 0 0 0.25 0.25 {}
T {enb = !en for their load muxes. 4 devices.} -100 -260 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0b sig_type=std_logic lab=p}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0d sig_type=std_logic lab=vdd}
T {MPI W=4.0 L=0.15: p = !ref_rx: ten stack gates (2 um, 3 um), 3 fF of wire, 35 fF, in 50 ps at tt (2/1 um took 95); 8.8 fF on the receiver, an inverter that always switches} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNI W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1a sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1d sig_type=std_logic lab=vss}
T {MNI W=2.0 L=0.15: p: the timed edge is its rise} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPE W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l2a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l2b sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l2c sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 620 0 0 1 {name=l2d sig_type=std_logic lab=vdd}
T {MPE W=0.84 L=0.15: enb = !en for the load muxes, not timed} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNE W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l3a sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 920 30 0 1 {name=l3b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l3c sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 0 0 1 {name=l3d sig_type=std_logic lab=vss}
T {MNE W=0.42 L=0.15: enb} 860 50 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 360 0 0 {name=Cw1 value="'3e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 330 0 0 {name=l100e sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 0 390 0 0 {name=l100f sig_type=std_logic lab=vss}
T {Cw1: the p net beside five latches} -40 410 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 360 0 0 {name=Cw2 value="'3e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l101e sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 300 390 0 0 {name=l101f sig_type=std_logic lab=vss}
T {Cw2: the enb net} 260 410 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -60 0 0 {name=p3 lab=p}
C {devices/opin.sym} -300 -30 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p6 lab=vss}
