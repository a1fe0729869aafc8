v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8} -100 -290 0 0 0.25 0.25 {}
T {Divide-by-8 for the logic clock: three ripple TSPC divide-by-2 stages (div8_t2) clocked from rx, then a two-inverter buffer; phase5 selects one input period an output period for the sign retiming.} -100 -260 0 0 0.25 0.25 {}
T {rst = 1 holds every stage output at 0, so out = 0; out rises 0.4-0.6 ns after the first rising edge of in after release, then every 8 in periods.} -100 -230 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPB1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l2 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {MPB1 W=0.84 L=0.15: buffer 1: isolates the dynamic o3 from the load} -40 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MNB1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 320 30 0 1 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l7 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=vss}
T {MNB1 W=0.42 L=0.15: buffer 1} 260 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPB2 W=1.68 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 30 0 1 {name=l10 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {MPB2 W=1.68 L=0.15: buffer 2: about 100 ps edges into 20 fF at ss} 560 50 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNB2 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 920 30 0 1 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 0 0 0 {name=l15 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MNB2 W=0.84 L=0.15: buffer 2} 860 50 0 0 0.12 0.12 {}
C {devices/capa.sym} 0 260 0 0 {name=Cw1 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 0 230 0 0 {name=l17 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 0 290 0 0 {name=l18 sig_type=std_logic lab=vss}
T {Cw1 1 fF x wire: wiring stage 1 to stage 2} -40 310 0 0 0.12 0.12 {}
C {devices/capa.sym} 300 260 0 0 {name=Cw2 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 230 0 0 {name=l19 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 300 290 0 0 {name=l20 sig_type=std_logic lab=vss}
T {Cw2 1 fF x wire: wiring stage 2 to stage 3} 260 310 0 0 0.12 0.12 {}
C {devices/capa.sym} 600 260 0 0 {name=Cw3 value="'0.5e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 230 0 0 {name=l21 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 600 290 0 0 {name=l22 sig_type=std_logic lab=vss}
T {Cw3 0.5 fF x wire: buffer wiring} 560 310 0 0 0.12 0.12 {}
C {div8_t2.sym} 0 520 0 0 {name=x1}
C {devices/lab_pin.sym} -80 500 0 0 {name=l23 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -80 520 0 0 {name=l24 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 80 500 0 1 {name=l25 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 0 460 0 1 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 0 580 0 1 {name=l27 sig_type=std_logic lab=vss}
T {x1: in/2, runs at 250-400 MHz} -60 630 0 0 0.12 0.12 {}
C {div8_t2.sym} 400 520 0 0 {name=x2}
C {devices/lab_pin.sym} 320 500 0 0 {name=l28 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 320 520 0 0 {name=l29 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 480 500 0 1 {name=l30 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 400 460 0 1 {name=l31 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 580 0 1 {name=l32 sig_type=std_logic lab=vss}
T {x2: in/4} 340 630 0 0 0.12 0.12 {}
C {div8_t2.sym} 800 520 0 0 {name=x3}
C {devices/lab_pin.sym} 720 500 0 0 {name=l33 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 720 520 0 0 {name=l34 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 880 500 0 1 {name=l35 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 800 460 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 800 580 0 1 {name=l37 sig_type=std_logic lab=vss}
T {x3: in/8: each stage toggles on rising edges only, so o3 is 50 % duty whatever the duty of in} 740 630 0 0 0.12 0.12 {}
T {phase5 = !o1 & o2 & !o3: high for the input period that starts at the fifth rising edge of in after the one that raises out (NAND2 of o2 and ob, then NOR2 with o1).} -100 760 0 0 0.25 0.25 {}
T {Its edges follow o1, the first stage, by one gate; o2 and o3 change only while o1 = 1, so phase5 never glitches. The sign retiming gates the falling edge of in with it.} -100 730 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 770 0 1 {name=l100 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 20 830 0 1 {name=l101 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} -20 800 0 0 {name=l102 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 20 800 0 1 {name=l103 sig_type=std_logic lab=vss}
T {MNN1 W=0.42 L=0.15: NAND2 of o2 and ob: pn falls after o3 falls, while o1 = 1, so not timed; minimum, it loads o2} -40 850 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 770 0 1 {name=l104 sig_type=std_logic lab=nn}
C {devices/lab_pin.sym} 320 830 0 1 {name=l105 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 800 0 0 {name=l106 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 320 800 0 1 {name=l107 sig_type=std_logic lab=vss}
T {MNN2 W=0.42 L=0.15: NAND2 pull-down, vss side; minimum, it loads the logic clock buffer} 260 850 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPN1 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 770 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 620 830 0 1 {name=l109 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 580 800 0 0 {name=l110 sig_type=std_logic lab=o2}
C {devices/lab_pin.sym} 620 800 0 1 {name=l111 sig_type=std_logic lab=vdd}
T {MPN1 W=0.42 L=0.15: NAND2 pull-up: pn rises while o1 = 1, not timed} 560 850 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 800 0 0 {name=MPN2 W=0.42 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 770 0 1 {name=l112 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 920 830 0 1 {name=l113 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 880 800 0 0 {name=l114 sig_type=std_logic lab=ob}
C {devices/lab_pin.sym} 920 800 0 1 {name=l115 sig_type=std_logic lab=vdd}
T {MPN2 W=0.42 L=0.15: NAND2 pull-up} 860 850 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1060 0 0 {name=MPR1 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 1090 0 1 {name=l117 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} -20 1060 0 0 {name=l118 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 20 1060 0 1 {name=l119 sig_type=std_logic lab=vdd}
T {MPR1 W=0.84 L=0.15: NOR2 pull-up, vdd side: pn is low before o1 falls, so np waits at vdd} -40 1110 0 0 0.12 0.12 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1060 0 0 {name=MPR2 W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l120 sig_type=std_logic lab=np}
C {devices/lab_pin.sym} 320 1090 0 1 {name=l121 sig_type=std_logic lab=phase5}
C {devices/lab_pin.sym} 280 1060 0 0 {name=l122 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 320 1060 0 1 {name=l123 sig_type=std_logic lab=vdd}
T {MPR2 W=0.84 L=0.15: NOR2 pull-up, output side: phase5 rises one stage after o1 falls into the 5 fF en input of clkinv_en, well inside the half period before in falls (ss, 800 MHz)} 260 1110 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1060 0 0 {name=MNR1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l124 sig_type=std_logic lab=phase5}
C {devices/lab_pin.sym} 620 1090 0 1 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 1060 0 0 {name=l126 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 620 1060 0 1 {name=l127 sig_type=std_logic lab=vss}
T {MNR1 W=0.42 L=0.15: NOR2: phase5 falls as o1 rises, while in is high; minimum, it loads o1} 560 1110 0 0 0.12 0.12 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 1060 0 0 {name=MNR2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 1030 0 1 {name=l128 sig_type=std_logic lab=phase5}
C {devices/lab_pin.sym} 920 1090 0 1 {name=l129 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 880 1060 0 0 {name=l130 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 920 1060 0 1 {name=l131 sig_type=std_logic lab=vss}
T {MNR2 W=0.42 L=0.15: NOR2: holds phase5 low in the other seven input periods} 860 1110 0 0 0.12 0.12 {}
C {devices/capa.sym} 900 260 0 0 {name=Cw4 value="'0.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 900 230 0 0 {name=l132 sig_type=std_logic lab=pn}
C {devices/lab_pin.sym} 900 290 0 0 {name=l133 sig_type=std_logic lab=vss}
T {Cw4 0.2 fF x wire: NAND2 to NOR2} 860 310 0 0 0.12 0.12 {}
C {devices/capa.sym} 1200 260 0 0 {name=Cw5 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l134 sig_type=std_logic lab=phase5}
C {devices/lab_pin.sym} 1200 290 0 0 {name=l135 sig_type=std_logic lab=vss}
T {Cw5 1 fF x wire: cell wiring to the output pin} 1160 310 0 0 0.12 0.12 {}
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -300 -60 0 0 {name=p3 lab=out}
C {devices/opin.sym} -300 -40 0 0 {name=p6 lab=phase5}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vss}
