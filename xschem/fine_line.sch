v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_line: 6-bit fine delay, in -> out inverting (three inversions). Stage 1 (in -> a) and stage 2
(a -> b) carry equal banks of 63 binary switched loads; an output inverter isolates b.
f = 0 is the shortest delay. Node a falls while b rises and vice versa, so each edge passes one
rising and one falling loaded node: the rising and falling spans match.
The code loads just after an output falling edge (a low, b high), at least 120 ps before the next
edge enters: then no unit moves charge when it is switched (the keeper rails of the banks are the levels of a and b).} -300 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MP1 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -90 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -60 0 1 {name=l4 lab=vdd}
T {MP1: stage 1, drives a} 60 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=MN1 W=3.3 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 30 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 90 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 60 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 60 0 1 {name=l8 lab=vss}
T {MN1: stage 1, P/N 1.8} 60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -60 0 0 {name=MP2 W=6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 -90 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l10 lab=b}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l11 lab=a}
C {devices/lab_pin.sym} 520 -60 0 1 {name=l12 lab=vdd}
T {MP2: stage 2, drives b} 560 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 60 0 0 {name=MN2 W=4.05 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 30 0 1 {name=l13 lab=b}
C {devices/lab_pin.sym} 520 90 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 480 60 0 0 {name=l15 lab=a}
C {devices/lab_pin.sym} 520 60 0 1 {name=l16 lab=vss}
T {MN2: stage 2, P/N 1.5} 560 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 0 {name=MPO W=4.0 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -90 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l18 lab=out}
C {devices/lab_pin.sym} 980 -60 0 0 {name=l19 lab=b}
C {devices/lab_pin.sym} 1020 -60 0 1 {name=l20 lab=vdd}
T {MPO 4.0: output, P/N 2, its rising edge into the pulse generator and outbuf} 1060 -70 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 60 0 0 {name=MNO W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l21 lab=out}
C {devices/lab_pin.sym} 1020 90 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 980 60 0 0 {name=l23 lab=b}
C {devices/lab_pin.sym} 1020 60 0 1 {name=l24 lab=vss}
T {MNO: output} 1060 50 0 0 0.15 0.15 {}
T {MN1/MP1 3.3/6, MN2/MP2 4.05/6: stage drivers. With 63 units they set the span (1.4 coarse steps
at ss, 1.6 tt, 1.7 ff) at a code-0 delay of about 170 ps at ss, at 0.58 mW at tt with every unit on.
MNO/MPO 2/4.0: output inverter into outbuf (15 um of gate) and the fine register's pulse generator (10.8 um, NMOS-heavy);
its gate is the fixed part of b. MPO 4.0, not 3.3: out's 10-90 % rise 176 ps at ss against a 108 ps fall (210 with 3.3),
which put the duty at clk_out 1.5-2 % high at the lock codes (duty notes, failure 1).
P/N ratios: a slow loaded node shifts the edge of the gate it drives by its slope times the offset of that
gate threshold from vdd/2; stage 2 (driven by a) and the output inverter (driven by b) have
about the same P/N (1.5 and 1.65 before MPO went to 4.0), so these shifts cancel between a and b at every corner, and stage 1 and stage 2
N widths set the rest: rise and fall spans within 3.3 ps at tt, ss and ff (13 ps with P/N 2 everywhere).} -300 200 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 0 0 0 {name=Cwa value="'3e-15*wire'" m=1}
C {devices/lab_pin.sym} 250 -30 0 0 {name=l25 lab=a}
C {devices/lab_pin.sym} 250 30 0 0 {name=l26 lab=vss}
T {Cwa: node a bus along 32 units, about 30 um} 280 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 0 0 0 {name=Cwb value="'3e-15*wire'" m=1}
C {devices/lab_pin.sym} 750 -30 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 750 30 0 0 {name=l28 lab=vss}
T {Cwb: node b bus along 31 units, likewise} 780 -10 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 0 0 0 {name=Cwout value="'2e-15*wire'" m=1}
C {devices/lab_pin.sym} 1250 -30 0 0 {name=l29 lab=out}
C {devices/lab_pin.sym} 1250 30 0 0 {name=l30 lab=vss}
T {Cwout: route to outbuf, about 20 um} 1280 -10 0 0 0.15 0.15 {}
C {fine_line_bank_lo.sym} 300 400 0 0 {name=XA}
C {devices/lab_pin.sym} 220 360 0 0 {name=l31 lab=a}
C {devices/lab_pin.sym} 220 380 0 0 {name=l32 lab=ft[5:0]}
C {devices/lab_pin.sym} 220 400 0 0 {name=l33 lab=fb[5:0]}
C {devices/lab_pin.sym} 300 320 0 1 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 300 460 0 1 {name=l35 lab=vss}
C {fine_line_bank_hi.sym} 800 400 0 0 {name=XB}
C {devices/lab_pin.sym} 720 360 0 0 {name=l36 lab=b}
C {devices/lab_pin.sym} 720 380 0 0 {name=l37 lab=ft[5:0]}
C {devices/lab_pin.sym} 720 400 0 0 {name=l38 lab=fb[5:0]}
C {devices/lab_pin.sym} 800 320 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 800 460 0 1 {name=l40 lab=vss}
C {fine_line_bits.sym} 1300 400 0 0 {name=XF}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l41 lab=f[5:0]}
C {devices/lab_pin.sym} 1380 360 0 1 {name=l42 lab=ft[5:0]}
C {devices/lab_pin.sym} 1380 380 0 1 {name=l43 lab=fb[5:0]}
C {devices/lab_pin.sym} 1300 320 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1300 440 0 1 {name=l45 lab=vss}
C {devices/capa.sym} 1500 600 0 0 {name=Cwt0 value="'1.05e-15*wire'" m=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l46 lab=ft[0]}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l47 lab=vss}
C {devices/capa.sym} 1500 720 0 0 {name=Cwf0 value="'1.05e-15*wire'" m=1}
C {devices/lab_pin.sym} 1500 690 0 0 {name=l48 lab=fb[0]}
C {devices/lab_pin.sym} 1500 750 0 0 {name=l49 lab=vss}
C {devices/capa.sym} 1580 600 0 0 {name=Cwt1 value="'1.1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1580 570 0 0 {name=l50 lab=ft[1]}
C {devices/lab_pin.sym} 1580 630 0 0 {name=l51 lab=vss}
C {devices/capa.sym} 1580 720 0 0 {name=Cwf1 value="'1.1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1580 690 0 0 {name=l52 lab=fb[1]}
C {devices/lab_pin.sym} 1580 750 0 0 {name=l53 lab=vss}
C {devices/capa.sym} 1660 600 0 0 {name=Cwt2 value="'1.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 1660 570 0 0 {name=l54 lab=ft[2]}
C {devices/lab_pin.sym} 1660 630 0 0 {name=l55 lab=vss}
C {devices/capa.sym} 1660 720 0 0 {name=Cwf2 value="'1.2e-15*wire'" m=1}
C {devices/lab_pin.sym} 1660 690 0 0 {name=l56 lab=fb[2]}
C {devices/lab_pin.sym} 1660 750 0 0 {name=l57 lab=vss}
C {devices/capa.sym} 1740 600 0 0 {name=Cwt3 value="'1.4e-15*wire'" m=1}
C {devices/lab_pin.sym} 1740 570 0 0 {name=l58 lab=ft[3]}
C {devices/lab_pin.sym} 1740 630 0 0 {name=l59 lab=vss}
C {devices/capa.sym} 1740 720 0 0 {name=Cwf3 value="'1.4e-15*wire'" m=1}
C {devices/lab_pin.sym} 1740 690 0 0 {name=l60 lab=fb[3]}
C {devices/lab_pin.sym} 1740 750 0 0 {name=l61 lab=vss}
C {devices/capa.sym} 1820 600 0 0 {name=Cwt4 value="'1.8e-15*wire'" m=1}
C {devices/lab_pin.sym} 1820 570 0 0 {name=l62 lab=ft[4]}
C {devices/lab_pin.sym} 1820 630 0 0 {name=l63 lab=vss}
C {devices/capa.sym} 1820 720 0 0 {name=Cwf4 value="'1.8e-15*wire'" m=1}
C {devices/lab_pin.sym} 1820 690 0 0 {name=l64 lab=fb[4]}
C {devices/lab_pin.sym} 1820 750 0 0 {name=l65 lab=vss}
C {devices/capa.sym} 1900 600 0 0 {name=Cwt5 value="'2.6e-15*wire'" m=1}
C {devices/lab_pin.sym} 1900 570 0 0 {name=l66 lab=ft[5]}
C {devices/lab_pin.sym} 1900 630 0 0 {name=l67 lab=vss}
C {devices/capa.sym} 1900 720 0 0 {name=Cwf5 value="'2.6e-15*wire'" m=1}
C {devices/lab_pin.sym} 1900 690 0 0 {name=l68 lab=fb[5]}
C {devices/lab_pin.sym} 1900 750 0 0 {name=l69 lab=vss}
T {Cwtk, Cwfk: ft[k], fb[k] run along both banks: 1 fF + 0.05 fF a unit of the bit.} 1500 780 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 440 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 480 0 0 {name=p2 lab=f[5:0]}
C {devices/opin.sym} -300 520 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -300 560 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -300 600 0 0 {name=p5 lab=vss}
