v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spine: replica of the converter's clock spine. Driver A, 0.6 mm wire, repeater B, 0.6 mm wire, end buffer C-D.} -600 -620 0 0 0.2 0.2 {}
T {Wire 1.2 mm of met2 0.3 um (0.125 ohm/sq, ~0.1 fF/um): 230 ohm and 60 fF a segment (x wire), each a pi section. D sized so the} -600 -590 0 0 0.2 0.2 {}
T {spine-end 10-90 % edge matches ref_in's 60 ps at tt (limit 30-90 ps) into the detector's 5 fF.} -600 -560 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_in lab=in}
C {devices/opin.sym} -600 -360 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -600 -320 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p_vss lab=vss}
T {MPA pfet_01v8 W=7.5 L=0.15 m=1: spine driver replica, ~15 fF input on outbuf; drives segment 1 (60 fF)} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPA W=7.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdd}
T {MNA nfet_01v8 W=3 L=0.15 m=1: P/N 2.5} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNA W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {CwA1 30 fF x wire: segment 1, near half} 340 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -100 0 0 {name=CwA1 value="'30e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l10 lab=vss}
T {RwA 230 ohm x wire: segment 1 wire resistance} 440 -260 0 0 0.2 0.2 {}
C {devices/res.sym} 400 -250 0 0 {name=RwA value="'230*wire'" m=1}
C {devices/lab_pin.sym} 400 -280 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l12 lab=a2}
T {CwA2 30 fF x wire: segment 1, far half} 540 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -100 0 0 {name=CwA2 value="'30e-15*wire'" m=1}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l13 lab=a2}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l14 lab=vss}
T {MPB pfet_01v8 W=9.2 L=0.15 m=1: repeater: drives segment 2 (60 fF); sets ~250 ps tt with the wire} 860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MPB W=9.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l15 lab=b}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l17 lab=a2}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l18 lab=vdd}
T {MNB nfet_01v8 W=4 L=0.15 m=1: P/N 2.3: spine rise/fall within 3 ps at tt} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNB W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l21 lab=a2}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l22 lab=vss}
T {CwB1 30 fF x wire: segment 2, near half} 1140 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -100 0 0 {name=CwB1 value="'30e-15*wire'" m=1}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l23 lab=b}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l24 lab=vss}
T {RwB 230 ohm x wire: segment 2 wire resistance} 1240 -260 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 -250 0 0 {name=RwB value="'230*wire'" m=1}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l25 lab=b}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l26 lab=b2}
T {CwB2 30 fF x wire: segment 2, far half} 1340 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 -100 0 0 {name=CwB2 value="'30e-15*wire'" m=1}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l27 lab=b2}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l28 lab=vss}
T {MPC pfet_01v8 W=3.5 L=0.15 m=1: restores the edge after the wire (FO ~1 into D)} 1660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPC W=3.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l29 lab=c}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l31 lab=b2}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l32 lab=vdd}
T {MNC nfet_01v8 W=1.5 L=0.15 m=1: end buffer input NMOS} 1660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MNC W=1.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l33 lab=c}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l35 lab=b2}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l36 lab=vss}
T {MPD pfet_01v8 W=1.5 L=0.15 m=1: last repeater: 58/49 ps rise/fall at tt into 5 fF (74/76 ss, 47/32 ff)} 2260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=MPD W=1.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l37 lab=out}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l39 lab=c}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l40 lab=vdd}
T {MND nfet_01v8 W=0.6 L=0.15 m=1: P/N 2.5} 2260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MND W=0.6 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l41 lab=out}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l43 lab=c}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l44 lab=vss}
T {CwC 1 fF x wire: end buffer inner wire} 2540 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 -100 0 0 {name=CwC value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 2500 -130 0 1 {name=l45 lab=c}
C {devices/lab_pin.sym} 2500 -70 0 1 {name=l46 lab=vss}
