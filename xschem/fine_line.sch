v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fine_line: 6-bit fine delay, in -> out inverting. Two fine_line_stage inverters with
binary switched loads (1..32 units on each of nodes a and b, same code), then an output inverter.
f = 0 is the shortest delay; f is static CMOS and may change between edges.
Node a falls while b rises and vice versa, so each edge sees one rising and one falling loaded
node: rising and falling spans match.} -300 -330 0 0 0.2 0.2 {}
C {fine_line_stage.sym} 0 0 0 0 {name=X1}
C {devices/lab_pin.sym} -80 -40 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} -80 -20 0 0 {name=l2 lab=f[5:0]}
C {devices/lab_pin.sym} 80 -40 0 1 {name=l3 lab=a}
C {devices/lab_pin.sym} 0 -80 0 1 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 0 80 0 1 {name=l5 lab=vss}
C {fine_line_stage.sym} 300 0 0 0 {name=X2}
C {devices/lab_pin.sym} 220 -40 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 220 -20 0 0 {name=l7 lab=f[5:0]}
C {devices/lab_pin.sym} 380 -40 0 1 {name=l8 lab=b}
C {devices/lab_pin.sym} 300 -80 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 300 80 0 1 {name=l10 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MPO W=3.6 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l12 lab=b}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l14 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 40 0 0 {name=MNO W=1.8 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 10 0 1 {name=l15 lab=out}
C {devices/lab_pin.sym} 580 40 0 0 {name=l16 lab=b}
C {devices/lab_pin.sym} 620 70 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 40 0 1 {name=l18 lab=vss}
T {MNO W=1.8, MPO W=3.6: output inverter into the output buffer's inverter (4.5/10.5 um, fanout about 3)
(10 fF + wire) in about 35 ps tt; its gate is the fixed part of node b's load.} 660 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 760 0 0 0 {name=Cwout value="'2e-15*wire'" m=1}
C {devices/lab_pin.sym} 760 -30 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 760 30 0 0 {name=l20 lab=vss}
T {Cwout: route to outbuf, about 20 um} 790 -10 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -300 140 0 0 {name=p2 lab=f[5:0]}
C {devices/opin.sym} -150 100 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -150 140 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -150 180 0 0 {name=p5 lab=vss}
