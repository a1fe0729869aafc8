v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outbuf: one inverter (the chain's polarity: the fine line inverts) after the fine line's output inverter, into the converter's spine driver} -600 -620 0 0 0.2 0.2 {}
T {(50 fF) and the spine replica's input; the taper is the fine line's 1.8/3.6 output inverter then this one. P/N set so rise and fall match at tt.} -600 -590 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_in lab=in}
C {devices/opin.sym} -600 -360 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -600 -320 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p_vss lab=vss}
T {MP2 pfet_01v8 W=10.5 L=0.15 nf=2: drives the spine driver (50 fF x wire), 3 fF x wire and the replica's driver (~15 fF): 60 ps tt, 82 ps ss (budget 150) from the fine line's 1.8/3.6 inverter} 660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -250 0 0 {name=MP2 W=10.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -220 0 1 {name=l9 lab=out}
C {devices/lab_pin.sym} 620 -280 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l11 lab=in}
C {devices/lab_pin.sym} 620 -250 0 1 {name=l12 lab=vdd}
T {MN2 nfet_01v8 W=4.5 L=0.15 nf=2: P/N 2.33: rise and fall delays within 0.5 ps at tt; duty share -0.03 % tt, +0.47 % ss, -0.24 % ff} 660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=MN2 W=4.5 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l13 lab=out}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l15 lab=in}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l16 lab=vss}
T {Cw1 1 fF x wire: input wire from the fine line} 1240 -260 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -250 0 0 {name=Cw1 value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l17 lab=in}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l18 lab=vss}
T {Cw2 3 fF x wire: output wire to the spine driver and the replica} 1240 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 -100 0 0 {name=Cw2 value="'3e-15*wire'" m=1}
C {devices/lab_pin.sym} 1200 -130 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 1200 -70 0 1 {name=l20 lab=vss}
