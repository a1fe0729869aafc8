v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkinv_en} -100 -320 0 0 0.25 0.25 {}
T {Gated clock for the fine staging register: out = !in & en (an input inverter, NAND of !in and en, output inverter).} -100 -290 0 0 0.25 0.25 {}
T {in is the receiver's output: out rises on its falling edge while en = 1. en changes only while in = 1} -100 -260 0 0 0.25 0.25 {}
T {(it is retimed on in's rising edge), so out never glitches. in sees one inverter that always switches: 2.2 fF} -100 -230 0 0 0.25 0.25 {}
T {whatever en is (a NOR on in gave the receiver 1.7 ps more delay while en = 1). out drives 6 flop clocks and wire (sized for 11: the tap register had flops in the first cut).} -100 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPI W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0b sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0d sig_type=std_logic lab=vdd}
T {MPI W=1.0 L=0.15: input inverter: constant 2.2 fF on the receiver output} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNI W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1a sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1d sig_type=std_logic lab=vss}
T {MNI W=0.5 L=0.15: input inverter} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPA W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l2a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l2b sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 580 0 0 0 {name=l2c sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l2d sig_type=std_logic lab=vdd}
T {MPA W=2.0 L=0.15: NAND pull-up (inb): ends the clock pulse, not timed} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MPB W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l3a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l3b sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 880 0 0 0 {name=l3c sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 0 0 1 {name=l3d sig_type=std_logic lab=vdd}
T {MPB W=2.0 L=0.15: NAND pull-up (en): holds gb = 1 while disabled} 860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MNA W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l4a sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 20 290 0 1 {name=l4b sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 260 0 0 {name=l4c sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4d sig_type=std_logic lab=vss}
T {MNA W=3.0 L=0.15: NAND pull-down, output side: gb falls on inb rising, the timed edge} -40 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNB W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l5a sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 290 0 1 {name=l5b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=l5c sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 320 260 0 1 {name=l5d sig_type=std_logic lab=vss}
T {MNB W=3.0 L=0.15: NAND pull-down, ground side (en high before inb rises)} 260 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPO W=2.0 L=0.15 nf=1 mult=6 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l6a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 290 0 1 {name=l6b sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 260 0 0 {name=l6c sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 620 260 0 1 {name=l6d sig_type=std_logic lab=vdd}
T {MPO W=2.0 L=0.15 x6: output: 12 um, sized for 11 flop clocks (64 fF) and 15 fF of wire; 6 flops and 8 fF now, not timed} 560 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MNO W=1.0 L=0.15 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l7a sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 290 0 1 {name=l7b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 260 0 0 {name=l7c sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 920 260 0 1 {name=l7d sig_type=std_logic lab=vss}
T {MNO W=1.0 L=0.15 x6: output, fall matched to rise} 860 310 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 620 0 0 {name=Cw1 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 590 0 0 {name=l100e sig_type=std_logic lab=inb}
C {devices/lab_pin.sym} 0 650 0 0 {name=l100f sig_type=std_logic lab=vss}
T {Cw1 0.3 fF x wire: cell wiring} -40 670 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 620 0 0 {name=Cw2 value="'0.5e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 590 0 0 {name=l101e sig_type=std_logic lab=gb}
C {devices/lab_pin.sym} 300 650 0 0 {name=l101f sig_type=std_logic lab=vss}
T {Cw2 0.5 fF x wire: cell wiring} 260 670 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 620 0 0 {name=Cw3 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 590 0 0 {name=l102e sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 600 650 0 0 {name=l102f sig_type=std_logic lab=vss}
T {Cw3 1 fF x wire: cell wiring (the clock net is the user's)} 560 670 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=en}
C {devices/opin.sym} -300 -60 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vss}
