v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {div8} -100 -290 0 0 0.25 0.25 {}
T {Divide-by-8 for the logic clock: three ripple TSPC divide-by-2 stages (div8_t2) clocked from rx, then a two-inverter buffer.} -100 -260 0 0 0.25 0.25 {}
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
C {devices/ipin.sym} -300 -120 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 -90 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -300 -60 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 -30 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 0 0 0 {name=p5 lab=vss}
