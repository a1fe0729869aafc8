v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff_pl} -100 -320 0 0 0.25 0.25 {}
T {Pulsed latch of the fine register (the fast member of the register's flop family): q follows d while p = 1 (pb = 0),} -100 -290 0 0 0.25 0.25 {}
T {a pulse after each fine-line output edge. d is buffered (the staging flop's q is a weakly kept node), the} -100 -260 0 0 0.25 0.25 {}
T {transmission gate writes n, an inverter gives q, a weak L = 2 inverter from q holds n between pulses. 8 devices.} -100 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAP W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0b sig_type=std_logic lab=di}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0c sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0d sig_type=std_logic lab=vdd}
T {MAP W=2.0 L=0.15: input inverter: the staging flop sees one gate, never the latch node; 2.0 writes n within the pulse (0.84 did not)} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MAN W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1a sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1c sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1d sig_type=std_logic lab=vss}
T {MAN W=1.0 L=0.15: input inverter} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MTN W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l2a sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 620 30 0 1 {name=l2b sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 580 0 0 0 {name=l2c sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 620 0 0 1 {name=l2d sig_type=std_logic lab=vss}
T {MTN W=1.0 L=0.15: transmission gate NMOS} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MTP W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l3a sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 920 30 0 1 {name=l3b sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 880 0 0 0 {name=l3c sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 0 0 1 {name=l3d sig_type=std_logic lab=vdd}
T {MTP W=2.0 L=0.15: transmission gate PMOS} 860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MOP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l4a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l4b sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 260 0 0 {name=l4c sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4d sig_type=std_logic lab=vdd}
T {MOP W=1.68 L=0.15: output inverter: q into the fine line bit input (2 fF) and 2 fF of wire} -40 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MON W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l5a sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 290 0 1 {name=l5b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=l5c sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 320 260 0 1 {name=l5d sig_type=std_logic lab=vss}
T {MON W=0.84 L=0.15: output inverter} 260 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MKP W=0.42 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l6a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 290 0 1 {name=l6b sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 580 260 0 0 {name=l6c sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 260 0 1 {name=l6d sig_type=std_logic lab=vdd}
T {MKP W=0.42 L=2: keeper from q: L = 2 (L = 1 held n against the gate through a 160 ps pulse)} 560 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MKN W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l7a sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 920 290 0 1 {name=l7b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 260 0 0 {name=l7c sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 260 0 1 {name=l7d sig_type=std_logic lab=vss}
T {MKN W=0.42 L=2: keeper: L = 2} 860 310 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 620 0 0 {name=Cw1 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 590 0 0 {name=l100e sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 0 650 0 0 {name=l100f sig_type=std_logic lab=vss}
T {Cw1 0.3 fF x wire: cell wiring} -40 670 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 620 0 0 {name=Cw2 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 590 0 0 {name=l101e sig_type=std_logic lab=n}
C {devices/lab_pin.sym} 300 650 0 0 {name=l101f sig_type=std_logic lab=vss}
T {Cw2 0.3 fF x wire: cell wiring} 260 670 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 620 0 0 {name=Cw3 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 590 0 0 {name=l102e sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 600 650 0 0 {name=l102f sig_type=std_logic lab=vss}
T {Cw3 1 fF x wire: cell wiring to the output pin} 560 670 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=p}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=pb}
C {devices/opin.sym} -300 -30 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p6 lab=vss}
