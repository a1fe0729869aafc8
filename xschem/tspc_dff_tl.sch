v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff_tl} -100 -320 0 0 0.25 0.25 {}
T {Tap latch of the code register: while p = 1, q takes m = (en ? d : q), qb = !q; cross-coupled inverters hold it.} -100 -290 0 0 0.25 0.25 {}
T {p is the receiver's output inverted: the tap code moves as soon as the received reference falls, with no gated} -100 -260 0 0 0.25 0.25 {}
T {clock and no pass gate in the way (one nmos stack and one inverter for either edge). en and d change only} -100 -230 0 0 0.25 0.25 {}
T {while the reference is high (p = 0). With en = 0 the latch rewrites its own state, so no stack node is left at} -100 -200 0 0 0.25 0.25 {}
T {a stale level (a foot gated by en lost the state by charge sharing). set / clr = 1: asynchronous preset to} -100 -170 0 0 0.25 0.25 {}
T {1 / 0 (DR3), on both the latch and its data (the open latch holds itself); tie the unused one to vss. 18 devices. Both outputs are
written low by a stack (the fast edge) and rise one cross-coupled inverter later: q and qb each drive one inverting bit driver,
so the decoder gets each polarity's rising edge from the other node's stack (tap = !qb, tapn = !q).} -100 -140 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MXN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l0a sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 30 0 1 {name=l0b sig_type=std_logic lab=d}
C {devices/lab_pin.sym} -20 0 0 0 {name=l0c sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 20 0 0 1 {name=l0d sig_type=std_logic lab=vss}
T {MXN1 W=0.42 L=0.15: load mux, d side: settles while the latch is shut (ref_rx high), not timed} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MXP1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1a sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 320 30 0 1 {name=l1b sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 280 0 0 0 {name=l1c sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 320 0 0 1 {name=l1d sig_type=std_logic lab=vdd}
T {MXP1 W=0.42 L=0.15: load mux, d side} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MXN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l2a sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 620 30 0 1 {name=l2b sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 0 0 0 {name=l2c sig_type=std_logic lab=enb}
C {devices/lab_pin.sym} 620 0 0 1 {name=l2d sig_type=std_logic lab=vss}
T {MXN2 W=0.42 L=0.15: load mux, hold side: with en = 0 the latch rewrites its own state, so no stack node is left at a stale level} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MXP2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l3a sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 30 0 1 {name=l3b sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 880 0 0 0 {name=l3c sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 920 0 0 1 {name=l3d sig_type=std_logic lab=vdd}
T {MXP2 W=0.42 L=0.15: load mux, hold side} 860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MIP W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l4a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l4b sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} -20 260 0 0 {name=l4c sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 260 0 1 {name=l4d sig_type=std_logic lab=vdd}
T {MIP W=0.84 L=0.15: mb = !m for the other stack, not timed} -40 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MIN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l5a sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 320 290 0 1 {name=l5b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 260 0 0 {name=l5c sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 320 260 0 1 {name=l5d sig_type=std_logic lab=vss}
T {MIN W=0.42 L=0.15: mb} 260 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MPA W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l6a sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 290 0 1 {name=l6b sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 580 260 0 0 {name=l6c sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 620 260 0 1 {name=l6d sig_type=std_logic lab=vss}
T {MPA W=3.0 L=0.15: stack qb, clock on top (the switching device next to the output): p = !ref_rx; as the q stack, since qb drives a bit driver too} 560 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MDA W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l7a sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 920 290 0 1 {name=l7b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 260 0 0 {name=l7c sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 920 260 0 1 {name=l7d sig_type=std_logic lab=vss}
T {MDA W=3.0 L=0.15: stack qb, data: m = 1 pulls qb low (q = 1); 3/3 um (1.5 um alone) beats the 1.68 um pull-up 2 : 1} 860 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MPQ W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l8a sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 550 0 1 {name=l8b sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} -20 520 0 0 {name=l8c sig_type=std_logic lab=p}
C {devices/lab_pin.sym} 20 520 0 1 {name=l8d sig_type=std_logic lab=vss}
T {MPQ W=3.0 L=0.15: stack q, clock: 3/3 um (1.5 um alone) beats the 1.68 um pull-up 2 : 1} -40 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MDQ W=3.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 490 0 1 {name=l9a sig_type=std_logic lab=sq}
C {devices/lab_pin.sym} 320 550 0 1 {name=l9b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l9c sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 320 520 0 1 {name=l9d sig_type=std_logic lab=vss}
T {MDQ W=3.0 L=0.15: stack q, data: m = 0 pulls q low} 260 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MAP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 490 0 1 {name=l10a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 550 0 1 {name=l10b sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 580 520 0 0 {name=l10c sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 520 0 1 {name=l10d sig_type=std_logic lab=vdd}
T {MAP W=1.68 L=0.15: qb = !q, cross-coupled: qb rises through it into its bit driver (7 um) when the q stack pulls q low; as MQP} 560 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MAN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 490 0 1 {name=l11a sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 920 550 0 1 {name=l11b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 520 0 0 {name=l11c sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 520 0 1 {name=l11d sig_type=std_logic lab=vss}
T {MAN W=0.42 L=0.15: qb = !q, weak: the stacks write both nodes low, no pull-down help needed} 860 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 780 0 0 {name=MQP W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l12a sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 810 0 1 {name=l12b sig_type=std_logic lab=q}
C {devices/lab_pin.sym} -20 780 0 0 {name=l12c sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l12d sig_type=std_logic lab=vdd}
T {MQP W=1.68 L=0.15: q = !qb, cross-coupled: q rises through it into its bit driver (7 um) and the mux (0.84 took 124 ps at tt)} -40 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MQN W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 750 0 1 {name=l13a sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 320 810 0 1 {name=l13b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 780 0 0 {name=l13c sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 780 0 1 {name=l13d sig_type=std_logic lab=vss}
T {MQN W=0.42 L=0.15: q = !qb, weak: the qb stack's write is fast, the q side needs no pull-down help} 260 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MSN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 750 0 1 {name=l14a sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 620 810 0 1 {name=l14b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 780 0 0 {name=l14c sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 620 780 0 1 {name=l14d sig_type=std_logic lab=vss}
T {MSN W=1.5 L=0.15: asynchronous preset to 1: pulls qb low against the 1.68 um pull-up (as MCN)} 560 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MCN W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 750 0 1 {name=l15a sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 810 0 1 {name=l15b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 780 0 0 {name=l15c sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 920 780 0 1 {name=l15d sig_type=std_logic lab=vss}
T {MCN W=1.5 L=0.15: asynchronous preset to 0: pulls q low against the 1.68 um pull-up} 860 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MSB W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l16a sig_type=std_logic lab=mb}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l16b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l16c sig_type=std_logic lab=set}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l16d sig_type=std_logic lab=vss}
T {MSB W=1.0 L=0.15: preset to 1, data side: mb = 0 shuts the q stack, which with p = 1 and en = 0 holds the old q against MSN} -40 1090 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1040 0 0 {name=MCM W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l17a sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l17b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l17c sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l17d sig_type=std_logic lab=vss}
T {MCM W=1.0 L=0.15: preset to 0, data side: m = 0 shuts the qb stack, which with p = 1 and en = 0 holds the old q against MCN} 260 1090 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 1400 0 0 {name=Cw1 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l100e sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l100f sig_type=std_logic lab=vss}
T {Cw1: cell wiring} -40 1450 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 1400 0 0 {name=Cw2 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 1370 0 0 {name=l101e sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 300 1430 0 0 {name=l101f sig_type=std_logic lab=vss}
T {Cw2: cell wiring to the output pin} 260 1450 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 1400 0 0 {name=Cw3 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 1370 0 0 {name=l102e sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 600 1430 0 0 {name=l102f sig_type=std_logic lab=vss}
T {Cw3: cell wiring to the output pin} 560 1450 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=enb}
C {devices/ipin.sym} -300 -30 0 0 {name=p4 lab=p}
C {devices/ipin.sym} -300 0 0 0 {name=p5 lab=set}
C {devices/ipin.sym} -300 30 0 0 {name=p6 lab=clr}
C {devices/opin.sym} -300 60 0 0 {name=p7 lab=q}
C {devices/opin.sym} -300 75 0 0 {name=p10 lab=qb}
C {devices/iopin.sym} -300 90 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 120 0 0 {name=p9 lab=vss}
