v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8_t2} -100 -290 0 0 0.25 0.25 {}
T {Divide-by-2 stage of div8: a dynamic TSPC flop whose stage-3 output o is its own data (o toggles on each rising clk).} -100 -260 0 0 0.25 0.25 {}
T {Static while its clock is stopped high or low (the alive divider's clock, clk_out, stops with the line): no node that drives a gate floats.} -100 -230 0 0 0.25 0.25 {}
T {x/y are a latch while clk = 1 (MN1B, MPKX, MPK, MNKX with xb), o/ob while clk = 0 (MNK2, MPK2); rst = 1 holds o = 0 statically.} -100 -200 0 0 0.25 0.25 {}
T {No keeper fights a transition: each is off, or cut from its supply, whenever its node must change, so all are minimum devices.} -100 -170 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP2 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MP2 W=1.0 L=0.15: stage 1 clock device, at the vdd end} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 W=1.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {MP1 W=1.0 L=0.15: x = !o while clk = 0; two in series, sized for 800 MHz at ss} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vss}
T {MN1 W=0.42 L=0.15: x fall (o = 1), once y is precharged (MN1B); minimum: it loads o} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP3 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdd}
T {MP3 W=0.42 L=0.15: precharge of y} 860 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l18 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=vss}
T {MN2 W=0.84 L=0.15: evaluate} 1160 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 260 0 0 {name=MN3 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l21 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 20 290 0 1 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 260 0 0 {name=l23 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 260 0 1 {name=l24 sig_type=std_logic lab=vss}
T {MN3 W=0.84 L=0.15: evaluate foot} -40 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 260 0 0 {name=MP4 W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 230 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 290 0 1 {name=l26 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 280 260 0 0 {name=l27 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 320 260 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {MP4 W=1.5 L=0.15: o rise into the next stage's clock and data and ob; 1.5 (not 1.0) wins back the keepers' load on y and o: div8 in to out as before at ss} 260 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 260 0 0 {name=MN5 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 230 0 1 {name=l29 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 620 290 0 1 {name=l30 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 580 260 0 0 {name=l31 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 620 260 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MN5 W=0.64 L=0.15: o fall, data; on top so o rise does not charge n4} 560 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 260 0 0 {name=MN4 W=0.64 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 230 0 1 {name=l33 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 920 290 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 260 0 0 {name=l35 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 920 260 0 1 {name=l36 sig_type=std_logic lab=vss}
T {MN4 W=0.64 L=0.15: o fall, clock foot} 860 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 260 0 0 {name=MNRO W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l37 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l38 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 260 0 0 {name=l39 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 1220 260 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MNRO W=0.84 L=0.15: rst: o to 0 (beats MP4 while y = 0 in the rest of a clk = 1 phase)} 1160 310 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 520 0 0 {name=MNRX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 490 0 1 {name=l41 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 20 550 0 1 {name=l42 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} -20 520 0 0 {name=l43 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 520 0 1 {name=l44 sig_type=std_logic lab=vss}
T {MNRX W=0.42 L=0.15: rst: x to 0 while clk = 1, so y stays 1 and o stays 0; through MN3, no fight with MP1-MP2} -40 570 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 780 0 0 {name=Cw1 value="'0.5e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 750 0 0 {name=l45 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 0 810 0 0 {name=l46 sig_type=std_logic lab=vss}
T {Cw1 0.5 fF x wire: cell wiring} -40 830 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 780 0 0 {name=Cw2 value="'0.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 750 0 0 {name=l47 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 300 810 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Cw2 0.2 fF x wire: cell wiring} 260 830 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 780 0 0 {name=Cw3 value="'0.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 750 0 0 {name=l49 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 600 810 0 0 {name=l50 sig_type=std_logic lab=vss}
T {Cw3 0.2 fF x wire: cell wiring} 560 830 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=MN1B W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l51 sig_type=std_logic lab=n1}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l53 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l54 sig_type=std_logic lab=vss}
T {MN1B W=0.42 L=0.15: y = 0 blocks x from falling while clk = 1, so x holds the old !o and keeps y = 0 driven (x/y latch); minimum: it loads y} -40 1090 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1040 0 0 {name=MPKX W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1010 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1070 0 1 {name=l56 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 280 1040 0 0 {name=l57 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 320 1040 0 1 {name=l58 sig_type=std_logic lab=vdd}
T {MPKX W=0.42 L=0.15: keeper: x = 1 while clk = 1 and y = 0; off as y precharges, before MN1B lets x fall; minimum, MNRX-MN3 beat it} 260 1090 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1040 0 0 {name=MPK W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1010 0 1 {name=l59 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 1070 0 1 {name=l60 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l61 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 620 1040 0 1 {name=l62 sig_type=std_logic lab=vdd}
T {MPK W=0.42 L=0.15: keeper: y = 1 while x = 0 and clk = 1; off whenever y must fall (x = 1): minimum} 560 1090 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1040 0 0 {name=MNKX W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1010 0 1 {name=l63 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 1070 0 1 {name=l64 sig_type=std_logic lab=m}
C {devices/lab_pin.sym} 880 1040 0 0 {name=l65 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 920 1040 0 1 {name=l66 sig_type=std_logic lab=vss}
T {MNKX W=0.42 L=0.15: keeper: x = 0 while clk = 1 and o = 0 (through MN3); gate on xb, off whenever x = 1: no race at clk rise, m not charged from x} 860 1090 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=MNK2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1010 0 1 {name=l67 sig_type=std_logic lab=n4}
C {devices/lab_pin.sym} 1220 1070 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1040 0 0 {name=l69 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l70 sig_type=std_logic lab=vss}
T {MNK2 W=0.42 L=0.15: keeper: holds o = 0 while clk = 0 (through MN5, y = 1); off when y falls, so no fight; gate on ob: x lags o at clk fall} 1160 1090 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1300 0 0 {name=MPK2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l71 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 20 1330 0 1 {name=l72 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l73 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 20 1300 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {MPK2 W=0.42 L=0.15: keeper: holds o = 1 while clk = 0, against the charge n4 takes at clk fall; from p1, so cut off (MP2) when o must fall} -40 1350 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1300 0 0 {name=MPQ W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1270 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 1330 0 1 {name=l76 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 280 1300 0 0 {name=l77 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 320 1300 0 1 {name=l78 sig_type=std_logic lab=vdd}
T {MPQ W=0.42 L=0.15: ob for the keepers only; minimum: it loads o} 260 1350 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1300 0 0 {name=MNQ W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1270 0 1 {name=l79 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 620 1330 0 1 {name=l80 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l81 sig_type=std_logic lab=o}
C {devices/lab_pin.sym} 620 1300 0 1 {name=l82 sig_type=std_logic lab=vss}
T {MNQ W=0.42 L=0.15: ob for the keepers only} 560 1350 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 1300 0 0 {name=MPI W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1270 0 1 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 1330 0 1 {name=l84 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 880 1300 0 0 {name=l85 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 920 1300 0 1 {name=l86 sig_type=std_logic lab=vdd}
T {MPI W=0.42 L=0.15: xb for MNKX only} 860 1350 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1300 0 0 {name=MNI W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1220 1270 0 1 {name=l87 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1220 1330 0 1 {name=l88 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l89 sig_type=std_logic lab=x}
C {devices/lab_pin.sym} 1220 1300 0 1 {name=l90 sig_type=std_logic lab=vss}
T {MNI W=0.42 L=0.15: xb for MNKX only} 1160 1350 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 780 0 0 {name=Cw4 value="'0.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 900 750 0 0 {name=l91 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 900 810 0 0 {name=l92 sig_type=std_logic lab=vss}
T {Cw4 0.2 fF x wire: cell wiring} 860 830 0 0 0.12 0.12 {}
C {devices/capa.sym} 1200 780 0 0 {name=Cw5 value="'0.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 1200 750 0 0 {name=l93 sig_type=std_logic lab=xb}
C {devices/lab_pin.sym} 1200 810 0 0 {name=l94 sig_type=std_logic lab=vss}
T {Cw5 0.2 fF x wire: cell wiring} 1160 830 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -300 -60 0 0 {name=p3 lab=o}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vss}
