v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dff} -100 -320 0 0 0.25 0.25 {}
T {Rising-edge TSPC flop, static while the clock is stopped high or low; pre = 1 forces q = 1 asynchronously.} -100 -290 0 0 0.25 0.25 {}
T {Stage 1 x, stage 2 y = NAND(x, clk); while clk = 1, x/y are a latch (MPK, MPKX, MNKX, MN1B); stage 3 qb, kept by MNK2 while clk = 0; q = !qb.} -100 -260 0 0 0.25 0.25 {}
T {Only qb = 1 while clk = 0 is unkept: held by MP4 leakage (>= 25x the NMOS leakage); it dips to 1.43 V at ss at clk fall, q stays 0.} -100 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MP1 W=2.0 L=0.15: x rise (d fall) sets setup: 2 um halves it against 0.84; next to x, so p1 waits at vdd} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MP2 W=2.0 L=0.15: closes stage 1 at clk rise; in series with MP1, same width} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MN1 W=0.64 L=0.15: x fall (d rise): setup 20-30 ps, no need for more} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN1B W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MN1B W=0.64 L=0.15: y = 0 blocks x from falling while clk = 1 (x/y latch); same width as MN1} 860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNKX W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MNKX W=0.42 L=1: keeper: x = 0 while clk = 1 and q = 1 (through MN3); L = 1 so x droops < 0.2 V at a clk rise that captures x = 1} 1160 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 260 0 0 {name=MPKX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {MPKX W=0.42 L=0.15: keeper: x = 1 while clk = 1 and y = 0; off at clk rise (y = 1): no race; minimum, MNPX beats it} -40 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 290 0 1 {name=l26 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 280 260 0 0 {name=l27 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MP3 W=0.42 L=0.15: precharge of y: half a period to do it; minimum keeps the clk load and the clk-fall race small} 260 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 290 0 1 {name=l30 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 580 260 0 0 {name=l31 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {MPK W=0.42 L=0.15: keeper: y = 1 while x = 0 and clk = 1; off whenever y must fall: minimum} 560 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MN2 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 920 290 0 1 {name=l34 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 880 260 0 0 {name=l35 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MN2 W=1.2 L=0.15: evaluate: y fall is a third of clk to q; 1.2 um, more loads x (setup)} 860 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MN3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l37 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l39 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MN3 W=1.5 L=0.15: evaluate foot, also discharges m (precharged by MN2 while clk = 0)} 1160 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 520 0 0 {name=MP4 W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 550 0 1 {name=l42 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} -20 520 0 0 {name=l43 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {MP4 W=1.26 L=0.15: qb rise (q fall), into MPI/MNI (2.5 um of gate)} -40 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 490 0 1 {name=l45 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 550 0 1 {name=l46 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 280 520 0 0 {name=l47 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 320 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MN5 W=0.84 L=0.15: qb fall (q rise); on top, so a qb rise does not charge n4} 260 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 520 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 490 0 1 {name=l49 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 620 550 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 520 0 0 {name=l51 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 620 520 0 1 {name=l52 sig_type=std_logic lab=vss}
T {MN4 W=0.84 L=0.15: qb fall, clock foot; same as MN5} 560 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MNK2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 490 0 1 {name=l53 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 920 550 0 1 {name=l54 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 520 0 0 {name=l55 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MNK2 W=0.42 L=0.15: keeper: holds qb = 0 while clk = 0 (through MN5, y = 1); off when y falls, so no fight} 860 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 520 0 0 {name=MPI W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l58 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l59 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l60 sig_type=std_logic lab=vdd}
T {MPI W=1.68 L=0.15: q rise into 5 fF} 1160 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNI W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 20 810 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 780 0 0 {name=l63 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 20 780 0 1 {name=l64 sig_type=std_logic lab=vss}
T {MNI W=0.84 L=0.15: q fall into 5 fF} -40 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 780 0 0 {name=MNPQ W=1.0 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 750 0 1 {name=l65 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 320 810 0 1 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 780 0 0 {name=l67 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 320 780 0 1 {name=l68 sig_type=std_logic lab=vss}
T {MNPQ W=1.0 L=0.15: pre: qb to 0; beats MP4 (2:1) until MNPX has turned y back to 1} 260 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 780 0 0 {name=MNPX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 750 0 1 {name=l69 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 810 0 1 {name=l70 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 580 780 0 0 {name=l71 sig_type=std_logic lab=pre}
C {devices/lab_pin.sym} 620 780 0 1 {name=l72 sig_type=std_logic lab=vss}
T {MNPX W=0.42 L=0.15: pre: x to 0 while clk = 1 so y = 1 holds after release; through MN3, no fight with MP1-MP2} 560 830 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 1040 0 0 {name=Cw1 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l73 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Cw1 0.3 fF x wire: cell wiring} -40 1090 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 1040 0 0 {name=Cw2 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 1010 0 0 {name=l75 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 300 1070 0 0 {name=l76 sig_type=std_logic lab=vss}
T {Cw2 0.3 fF x wire: cell wiring} 260 1090 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 1040 0 0 {name=Cw3 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 1010 0 0 {name=l77 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 600 1070 0 0 {name=l78 sig_type=std_logic lab=vss}
T {Cw3 0.3 fF x wire: cell wiring} 560 1090 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 1040 0 0 {name=Cw4 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 900 1010 0 0 {name=l79 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 900 1070 0 0 {name=l80 sig_type=std_logic lab=vss}
T {Cw4 1 fF x wire: cell wiring to the output pin} 860 1090 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=pre}
C {devices/opin.sym} -300 -30 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p6 lab=vss}
