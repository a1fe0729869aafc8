v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkinv_pulse} -100 -320 0 0 0.25 0.25 {}
T {Pulse clock of the fine register: p = in & !in delayed (NAND of in and three inverters of in, pbx, then an inverter),} -100 -290 0 0 0.25 0.25 {}
T {pb = !p from its own NAND (same inputs), so that p does not wait for pb's load. The pulse opens the six} -100 -260 0 0 0.25 0.25 {}
T {pulsed latches (tspc_dff_pl) of the fine register, whose data is stable for 0.38 ns or more around it.} -100 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MD1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0b sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0d sig_type=std_logic lab=vdd}
T {MD1P W=0.84 L=0.15: delay inverter 1: three inverters tapered by 2 set the pulse width (L = 0.3 gave 305 ps)} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MD1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1a sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1d sig_type=std_logic lab=vss}
T {MD1N W=0.42 L=0.15: delay inverter 1} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MD2P W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l2a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l2b sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 580 0 0 0 {name=l2c sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 620 0 0 1 {name=l2d sig_type=std_logic lab=vdd}
T {MD2P W=1.68 L=0.15: delay inverter 2} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MD2N W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l3a sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 920 30 0 1 {name=l3b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l3c sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 920 0 0 1 {name=l3d sig_type=std_logic lab=vss}
T {MD2N W=0.84 L=0.15: delay inverter 2} 860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MD3P W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l4a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l4b sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} -20 260 0 0 {name=l4c sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4d sig_type=std_logic lab=vdd}
T {MD3P W=3.0 L=0.15: delay inverter 3: d3 = !in, late} -40 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MD3N W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l5a sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 320 290 0 1 {name=l5b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=l5c sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 320 260 0 1 {name=l5d sig_type=std_logic lab=vss}
T {MD3N W=1.5 L=0.15: delay inverter 3} 260 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPA W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l6a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 290 0 1 {name=l6b sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 580 260 0 0 {name=l6c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 260 0 1 {name=l6d sig_type=std_logic lab=vdd}
T {MPA W=1.0 L=0.15: NAND pull-up (in): pb back to 1 at the end of the pulse is not timed} 560 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MPB W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l7a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 290 0 1 {name=l7b sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 880 260 0 0 {name=l7c sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 920 260 0 1 {name=l7d sig_type=std_logic lab=vdd}
T {MPB W=3.0 L=0.15: NAND pull-up (d3): ends the pulse (1.0 gave 300 ps pulses)} 860 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNA W=5.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l8a sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 20 550 0 1 {name=l8b sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 520 0 0 {name=l8c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 520 0 1 {name=l8d sig_type=std_logic lab=vss}
T {MNA W=5.0 L=0.15: NAND pull-down, output side: pb falls on in rising, the timed edge (4.0: q rose 10 ps later at ss)} -40 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MNB W=5.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 490 0 1 {name=l9a sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 550 0 1 {name=l9b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l9c sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 320 520 0 1 {name=l9d sig_type=std_logic lab=vss}
T {MNB W=5.0 L=0.15: NAND pull-down, ground side (d3 high before in rises)} 260 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MPI W=6.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 490 0 1 {name=l10a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 550 0 1 {name=l10b sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 580 520 0 0 {name=l10c sig_type=std_logic lab=pbx}
C {devices/lab_pin.sym} 620 520 0 1 {name=l10d sig_type=std_logic lab=vdd}
T {MPI W=6.0 L=0.15: p rise into six latch NMOS gates (20 um) and wire; its input is pbx, not pb (4.0 gave p 20 ps later)} 560 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNI W=2.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 490 0 1 {name=l11a sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 920 550 0 1 {name=l11b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 520 0 0 {name=l11c sig_type=std_logic lab=pbx}
C {devices/lab_pin.sym} 920 520 0 1 {name=l11d sig_type=std_logic lab=vss}
T {MNI W=2.0 L=0.15: p fall (the end of the pulse, not timed)} 860 570 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 880 0 0 {name=Cw1 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 850 0 0 {name=l100e sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 0 910 0 0 {name=l100f sig_type=std_logic lab=vss}
T {Cw1 0.3 fF x wire: cell wiring} -40 930 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 880 0 0 {name=Cw2 value="'3e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 850 0 0 {name=l101e sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 300 910 0 0 {name=l101f sig_type=std_logic lab=vss}
T {Cw2 3 fF x wire: the pulse net along six latches} 260 930 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 880 0 0 {name=Cw3 value="'3e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 850 0 0 {name=l102e sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 600 910 0 0 {name=l102f sig_type=std_logic lab=vss}
T {Cw3 3 fF x wire: the pulse net along six latches} 560 930 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MXPA W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 670 0 1 {name=l12a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 730 0 1 {name=l12b sig_type=std_logic lab=pbx}
C {devices/lab_pin.sym} -20 700 0 0 {name=l12c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 700 0 1 {name=l12d sig_type=std_logic lab=vdd}
T {MXPA W=0.5 L=0.15: second NAND pull-up (in): pbx back to 1 is not timed} -40 750 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 700 0 0 {name=MXPB W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 670 0 1 {name=l13a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 730 0 1 {name=l13b sig_type=std_logic lab=pbx}
C {devices/lab_pin.sym} 280 700 0 0 {name=l13c sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 320 700 0 1 {name=l13d sig_type=std_logic lab=vdd}
T {MXPB W=2.0 L=0.15: second NAND pull-up (d3): ends p with pb} 260 750 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MXNA W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 670 0 1 {name=l14a sig_type=std_logic lab=pbx}
C {devices/lab_pin.sym} 620 730 0 1 {name=l14b sig_type=std_logic lab=xx}
C {devices/lab_pin.sym} 580 700 0 0 {name=l14c sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 620 700 0 1 {name=l14d sig_type=std_logic lab=vss}
T {MXNA W=3.0 L=0.15: second NAND (pbx = pb, for the p inverter only): p no longer waits for pb, which carries six 4.5 um clock gates} 560 750 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 700 0 0 {name=MXNB W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 670 0 1 {name=l15a sig_type=std_logic lab=xx}
C {devices/lab_pin.sym} 920 730 0 1 {name=l15b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 700 0 0 {name=l15c sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 920 700 0 1 {name=l15d sig_type=std_logic lab=vss}
T {MXNB W=3.0 L=0.15: second NAND, ground side} 860 750 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 880 0 0 {name=Cw4 value="'0.5e-15*wire'" m=1}
C {devices/lab_pin.sym} 900 850 0 0 {name=l103e sig_type=std_logic lab=pbx}
C {devices/lab_pin.sym} 900 910 0 0 {name=l103f sig_type=std_logic lab=vss}
T {Cw4 0.5 fF x wire: pbx, inside the cell} 860 930 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/opin.sym} -300 -90 0 0 {name=p2 lab=p}
C {devices/opin.sym} -300 -60 0 0 {name=p3 lab=pb}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vss}
