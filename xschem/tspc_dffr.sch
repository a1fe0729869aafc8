v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tspc_dffr} -100 -320 0 0 0.25 0.25 {}
T {Rising-edge TSPC flop, static while the clock is stopped high or low; clr = 1 forces q = 0 asynchronously.} -100 -290 0 0 0.25 0.25 {}
T {d is inverted at the input so that q is the stage-3 node: clk to q is one stage (q fall) or two (q rise).} -100 -260 0 0 0.25 0.25 {}
T {No node floats in either clock state: x/y are a latch while clk = 1 (MPK, MPKX, MNKX, MN1B), q/qn while clk = 0 (MNK2, MPK2).} -100 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPA W=1.26 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MPA W=1.26 L=0.15: dn rise into MP1/MN1 (2.6 um); in the setup path only} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNA W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MNA W=0.84 L=0.15: dn fall starts the slow x rise: 0.84 (0.42 added 15 ps of setup)} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MP1 W=2.0 L=0.15: x rise (d rise) sets setup: 2 um halves it against 0.84; next to x, so p1 waits at vdd} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 W=2.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MP2 W=2.0 L=0.15: closes stage 1 at clk rise; in series with MP1, same width} 860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=dn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MN1 W=0.64 L=0.15: x fall (d fall): setup 60-90 ps} 1160 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN1B W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MN1B W=0.64 L=0.15: y = 0 blocks x from falling while clk = 1 (x/y latch); same width as MN1} -40 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=MNKX W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l25 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 320 290 0 1 {name=l26 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 280 260 0 0 {name=l27 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 320 260 0 1 {name=l28 sig_type=std_logic lab=vss}
T {MNKX W=0.42 L=2: keeper: x = 0 while clk = 1 and q = 0 (through MN3); L = 2 so a late x still wins at clk rise; gate on qn, off the fast path} 260 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 260 0 0 {name=MPKX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 290 0 1 {name=l30 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 580 260 0 0 {name=l31 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 620 260 0 1 {name=l32 sig_type=std_logic lab=vdd}
T {MPKX W=0.42 L=0.15: keeper: x = 1 while clk = 1 and y = 0; off at clk rise (y = 1): no race; minimum, MNCX beats it} 560 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 260 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 290 0 1 {name=l34 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 880 260 0 0 {name=l35 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 260 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {MP3 W=0.42 L=0.15: precharge of y: half a period to do it; minimum keeps the clk load and the clk-fall race small} 860 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 260 0 0 {name=MPK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l38 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l39 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l40 sig_type=std_logic lab=vdd}
T {MPK W=0.42 L=0.15: keeper: y = 1 while x = 0 and clk = 1; off whenever y must fall: minimum} 1160 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MN2 W=1.2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 550 0 1 {name=l42 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 520 0 0 {name=l43 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MN2 W=1.2 L=0.15: evaluate: y fall is half of clk to q (q rise); 1.2 um, more loads x (setup)} -40 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 520 0 0 {name=MN3 W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 490 0 1 {name=l45 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 320 550 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 520 0 0 {name=l47 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 320 520 0 1 {name=l48 sig_type=std_logic lab=vss}
T {MN3 W=1.5 L=0.15: evaluate foot, also discharges m (precharged by MN2 while clk = 0)} 260 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 520 0 0 {name=MP4 W=2.2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 490 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 550 0 1 {name=l50 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 580 520 0 0 {name=l51 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 620 520 0 1 {name=l52 sig_type=std_logic lab=vdd}
T {MP4 W=2.2 L=0.15: q rise into 5 fF: clk to q 100 ps at ss} 560 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 520 0 0 {name=MN5 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 490 0 1 {name=l53 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 550 0 1 {name=l54 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 880 520 0 0 {name=l55 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 920 520 0 1 {name=l56 sig_type=std_logic lab=vss}
T {MN5 W=0.64 L=0.15: q fall; 0.64 (not 0.84) keeps the clk-rise dip of q = 1 at 160-190 mV} 860 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 520 0 0 {name=MN4 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 490 0 1 {name=l57 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1220 550 0 1 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 520 0 0 {name=l59 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 1220 520 0 1 {name=l60 sig_type=std_logic lab=vss}
T {MN4 W=0.64 L=0.15: q fall, clock foot; same as MN5} 1160 570 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 780 0 0 {name=MNK2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 750 0 1 {name=l61 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 20 810 0 1 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 780 0 0 {name=l63 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 20 780 0 1 {name=l64 sig_type=std_logic lab=vss}
T {MNK2 W=0.42 L=0.15: keeper: holds q = 0 while clk = 0 (through MN5, y = 1); off when y falls, so no fight} -40 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 780 0 0 {name=MPK2 W=0.42 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 750 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 810 0 1 {name=l66 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 280 780 0 0 {name=l67 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 320 780 0 1 {name=l68 sig_type=std_logic lab=vdd}
T {MPK2 W=0.42 L=1: keeper: holds q = 1 while clk = 0 against the charge n4 takes at clk fall; long L, loses to MN5-MN4} 260 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 780 0 0 {name=MPQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 750 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 810 0 1 {name=l70 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 580 780 0 0 {name=l71 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 620 780 0 1 {name=l72 sig_type=std_logic lab=vdd}
T {MPQ W=0.42 L=0.15: qn for the keepers only} 560 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MNQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 750 0 1 {name=l73 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 920 810 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 780 0 0 {name=l75 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 920 780 0 1 {name=l76 sig_type=std_logic lab=vss}
T {MNQ W=0.42 L=0.15: qn for the keepers only} 860 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 780 0 0 {name=MNCQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 750 0 1 {name=l77 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 1220 810 0 1 {name=l78 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 780 0 0 {name=l79 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1220 780 0 1 {name=l80 sig_type=std_logic lab=vss}
T {MNCQ W=0.42 L=0.15: clr: q to 0 (no fight while clk = 0; while clk = 1 MNCX turns MP4 off)} 1160 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MNCX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l81 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l82 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l83 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l84 sig_type=std_logic lab=vss}
T {MNCX W=0.42 L=0.15: clr: x to 0 while clk = 1 so y = 1 holds after release; through MN3, no fight with MP1-MP2} -40 1090 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 1300 0 0 {name=Cw1 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l85 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l86 sig_type=std_logic lab=vss}
T {Cw1 0.3 fF x wire: cell wiring} -40 1350 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 1300 0 0 {name=Cw2 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 1270 0 0 {name=l87 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 300 1330 0 0 {name=l88 sig_type=std_logic lab=vss}
T {Cw2 0.3 fF x wire: cell wiring} 260 1350 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 1300 0 0 {name=Cw3 value="'0.3e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 1270 0 0 {name=l89 sig_type=std_logic lab=qn}
C {devices/lab_pin.sym} 600 1330 0 0 {name=l90 sig_type=std_logic lab=vss}
T {Cw3 0.3 fF x wire: cell wiring} 560 1350 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 1300 0 0 {name=Cw4 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 900 1270 0 0 {name=l91 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 900 1330 0 0 {name=l92 sig_type=std_logic lab=vss}
T {Cw4 1 fF x wire: cell wiring to the output pin} 860 1350 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -300 -60 0 0 {name=p3 lab=clr}
C {devices/opin.sym} -300 -30 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 30 0 0 {name=p6 lab=vss}
