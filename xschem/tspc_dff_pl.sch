v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff_pl} -100 -320 0 0 0.25 0.25 {}
T {Pulsed latch of the fine register: q = d while the pulse is on (p = 1, pb = 0), a pulse after each rising edge of the} -100 -290 0 0 0.25 0.25 {}
T {fine line's output. d is buffered (di = !d: the staging flop's q is a weakly kept node); a clocked inverter writes q} -100 -260 0 0 0.25 0.25 {}
T {directly (q = !di), so q rises one pmos stack after pb falls; between pulses a clocked minimum inverter from qk = !q} -100 -230 0 0 0.25 0.25 {}
T {holds q and is off during the pulse (it never fights the write). 12 devices.} -100 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MAP W=3.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=lMAPa sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=lMAPb sig_type=std_logic lab=di}
C {devices/lab_pin.sym} -20 0 0 0 {name=lMAPc sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 0 0 1 {name=lMAPd sig_type=std_logic lab=vdd}
T {MAP W=3.0 L=0.15: input inverter: the staging flop sees one gate; di drives the two data gates (9 um)} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MAN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=lMANa sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 320 30 0 1 {name=lMANb sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=lMANc sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 320 0 0 1 {name=lMANd sig_type=std_logic lab=vss}
T {MAN W=1.5 L=0.15: input inverter} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MWP1 W=5.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=lMWP1a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=lMWP1b sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 580 0 0 0 {name=lMWP1c sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 620 0 0 1 {name=lMWP1d sig_type=std_logic lab=vdd}
T {MWP1 W=5.5 L=0.15: write stack, data: q rises through MWP1 + MWP2 once pb falls (one gate after the fine line output rises)} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MWP2 W=5.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=lMWP2a sig_type=std_logic lab=wp}
C {devices/lab_pin.sym} 920 30 0 1 {name=lMWP2b sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 880 0 0 0 {name=lMWP2c sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 0 0 1 {name=lMWP2d sig_type=std_logic lab=vdd}
T {MWP2 W=5.5 L=0.15: write stack, clock next to q: 5.5/5.5 um into the fine line bit input (I1 + I3, about 9 fF), 2 fF of route and the keeper (3/3 um: q 9 ps later at ss, 4.5: 3 ps)} 860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MWN2 W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 1 {name=lMWN2a sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 290 0 1 {name=lMWN2b sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 580 260 0 0 {name=lMWN2c sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 620 260 0 1 {name=lMWN2d sig_type=std_logic lab=vss}
T {MWN2 W=3.5 L=0.15: write stack, clock next to q: q falls once p rises} 560 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MWN1 W=3.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=lMWN1a sig_type=std_logic lab=wn}
C {devices/lab_pin.sym} 920 290 0 1 {name=lMWN1b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 260 0 0 {name=lMWN1c sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 920 260 0 1 {name=lMWN1d sig_type=std_logic lab=vss}
T {MWN1 W=3.5 L=0.15: write stack, data} 860 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MIP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=lMIPa sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=lMIPb sig_type=std_logic lab=qk}
C {devices/lab_pin.sym} -20 260 0 0 {name=lMIPc sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 260 0 1 {name=lMIPd sig_type=std_logic lab=vdd}
T {MIP W=0.42 L=0.15: qk = !q for the keeper, minimum (about 1 fF on q)} -40 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=lMINa sig_type=std_logic lab=qk}
C {devices/lab_pin.sym} 320 290 0 1 {name=lMINb sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=lMINc sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 260 0 1 {name=lMINd sig_type=std_logic lab=vss}
T {MIN W=0.42 L=0.15: qk = !q} 260 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MKP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=lMKPa sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=lMKPb sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} -20 520 0 0 {name=lMKPc sig_type=std_logic lab=qk}
C {devices/lab_pin.sym} 20 520 0 1 {name=lMKPd sig_type=std_logic lab=vdd}
T {MKP W=0.42 L=0.15: keeper q = !qk, minimum} -40 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 520 0 0 {name=MCP W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 490 0 1 {name=lMCPa sig_type=std_logic lab=kp}
C {devices/lab_pin.sym} 320 550 0 1 {name=lMCPb sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 280 520 0 0 {name=lMCPc sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 320 520 0 1 {name=lMCPd sig_type=std_logic lab=vdd}
T {MCP W=0.42 L=0.15: keeper clock next to q: off while p = 1 (the pulse)} 260 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MCN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 490 0 1 {name=lMCNa sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 550 0 1 {name=lMCNb sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 580 520 0 0 {name=lMCNc sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 620 520 0 1 {name=lMCNd sig_type=std_logic lab=vss}
T {MCN W=0.42 L=0.15: keeper clock next to q: off while pb = 0 (the pulse)} 560 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MKN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 490 0 1 {name=lMKNa sig_type=std_logic lab=kn}
C {devices/lab_pin.sym} 920 550 0 1 {name=lMKNb sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 520 0 0 {name=lMKNc sig_type=std_logic lab=qk}
C {devices/lab_pin.sym} 920 520 0 1 {name=lMKNd sig_type=std_logic lab=vss}
T {MKN W=0.42 L=0.15: keeper, minimum} 860 570 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 1100 0 0 {name=Cw1 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=lCw1e sig_type=std_logic lab=di}
C {devices/lab_pin.sym} 0 1130 0 0 {name=lCw1f sig_type=std_logic lab=vss}
T {Cw1 0.3 fF x wire: cell wiring} -40 1150 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 1100 0 0 {name=Cw2 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 1070 0 0 {name=lCw2e sig_type=std_logic lab=qk}
C {devices/lab_pin.sym} 300 1130 0 0 {name=lCw2f sig_type=std_logic lab=vss}
T {Cw2 0.3 fF x wire: cell wiring} 260 1150 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 1100 0 0 {name=Cw3 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 1070 0 0 {name=lCw3e sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 600 1130 0 0 {name=lCw3f sig_type=std_logic lab=vss}
T {Cw3 1 fF x wire: cell wiring to the output pin} 560 1150 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=p}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=pb}
C {devices/opin.sym} -300 -30 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p6 lab=vss}
