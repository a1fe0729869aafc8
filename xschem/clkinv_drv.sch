v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkinv_drv} -100 -320 0 0 0.25 0.25 {}
T {Tap bit driver of the code register: out = !in, one inverter from a node of a tap latch (tspc_dff_tl q or qb) into} -100 -290 0 0 0.25 0.25 {}
T {the tap decoder's inputs of one polarity (2 NAND2 or 4 NAND3 inputs, 30-45 fF). One level: the output's rising edge} -100 -260 0 0 0.25 0.25 {}
T {follows the latch node's falling edge, which a stack writes directly. 2 devices.} -100 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP W=2.0 L=0.15 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0b sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0d sig_type=std_logic lab=vdd}
T {MP W=2.0 L=0.15 x2: the timed edge (out rising, new select): 4 um into 30-45 fF of NAND inputs; 7 um in all on the latch node} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN W=1.5 L=0.15 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1a sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1d sig_type=std_logic lab=vss}
T {MN W=1.5 L=0.15 x2: out falling, which releases the old select after the latch node that rises second: 3 um (2 um released it 17 ps later at ss, the new select 8 ps sooner)} 260 50 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 360 0 0 {name=Cw1 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l101e sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 300 390 0 0 {name=l101f sig_type=std_logic lab=vss}
T {Cw1: cell wiring (the bit's route is the user's)} 260 410 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -90 0 0 {name=p2 lab=out}
C {devices/iopin.sym} -300 -60 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vss}
