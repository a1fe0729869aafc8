v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {spine: replica of the converter's clock spine, in -> out non-inverting. Driver A, wire segment 1, repeater B, wire segment 2, end buffer C-D, then the} -600 -680 0 0 0.2 0.2 {}
T {edge former: D drives out through two res_high_po, RP (pull-up) and RN (pull-down), into the detector's fb input. Wire: 2 x 0.54 mm of met2 0.3 um (0.125 ohm/sq, ~0.1 fF/um),} -600 -655 0 0 0.2 0.2 {}
T {207 ohm and 54 fF a segment (x wire), each one pi section; the length sets about 250 ps at tt. The spine end's 10-90 % edge is held} -600 -630 0 0 0.2 0.2 {}
T {near ref_in's 60 ps at every corner: a poly R (x1.38 ss/ff, its head part x1.29) sets most of it, not a MOS (x1.5-2.0 ss/ff); the fb input itself is about x1.2.} -600 -605 0 0 0.2 0.2 {}
C {devices/ipin.sym} -600 -400 0 0 {name=p_in lab=in}
C {devices/opin.sym} -600 -360 0 0 {name=p_out lab=out}
C {devices/iopin.sym} -600 -320 0 0 {name=p_vdd lab=vdd}
C {devices/iopin.sym} -600 -280 0 0 {name=p_vss lab=vss}
T {MPA pfet_01v8 W=7.5 L=0.15 nf=2: spine driver replica: ~15 fF on outbuf; drives segment 1} 60 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -250 0 0 {name=MPA W=7.5 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -280 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -220 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} -20 -250 0 0 {name=l3 lab=in}
C {devices/lab_pin.sym} 20 -250 0 1 {name=l4 lab=vdd}
T {MNA nfet_01v8 W=3 L=0.15 nf=2: P/N 2.5} 60 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=MNA W=3 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l7 lab=in}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l8 lab=vss}
T {CwA1 27 fF x wire: segment 1, near half} 340 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 300 -100 0 0 {name=CwA1 value="'27e-15*wire'" m=1}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l9 lab=a}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l10 lab=vss}
T {RwA 207 ohm x wire: segment 1 resistance} 440 -260 0 0 0.2 0.2 {}
C {devices/res.sym} 400 -250 0 0 {name=RwA value="'207*wire'" m=1}
C {devices/lab_pin.sym} 400 -280 0 1 {name=l11 lab=a}
C {devices/lab_pin.sym} 400 -220 0 1 {name=l12 lab=a2}
T {CwA2 27 fF x wire: segment 1, far half} 540 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 -100 0 0 {name=CwA2 value="'27e-15*wire'" m=1}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l13 lab=a2}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l14 lab=vss}
T {MPB pfet_01v8 W=9.2 L=0.15 nf=2: mid-spine repeater: drives segment 2 and C} 860 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -250 0 0 {name=MPB W=9.2 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -280 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 820 -220 0 1 {name=l16 lab=b}
C {devices/lab_pin.sym} 780 -250 0 0 {name=l17 lab=a2}
C {devices/lab_pin.sym} 820 -250 0 1 {name=l18 lab=vdd}
T {MNB nfet_01v8 W=4 L=0.15 nf=2: P/N 2.3: rise/fall of the chain within a few ps} 860 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=MNB W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l19 lab=b}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l21 lab=a2}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l22 lab=vss}
T {CwB1 27 fF x wire: segment 2, near half} 1140 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1100 -100 0 0 {name=CwB1 value="'27e-15*wire'" m=1}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l23 lab=b}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l24 lab=vss}
T {RwB 207 ohm x wire: segment 2 resistance} 1240 -260 0 0 0.2 0.2 {}
C {devices/res.sym} 1200 -250 0 0 {name=RwB value="'207*wire'" m=1}
C {devices/lab_pin.sym} 1200 -280 0 1 {name=l25 lab=b}
C {devices/lab_pin.sym} 1200 -220 0 1 {name=l26 lab=b2}
T {CwB2 27 fF x wire: segment 2, far half} 1340 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 1300 -100 0 0 {name=CwB2 value="'27e-15*wire'" m=1}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l27 lab=b2}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l28 lab=vss}
T {MPC pfet_01v8 W=12 L=0.15 nf=2: restores the wire end's ~140 ps edge to ~45 ps at D's gates} 1660 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -250 0 0 {name=MPC W=12 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -280 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1620 -220 0 1 {name=l30 lab=c}
C {devices/lab_pin.sym} 1580 -250 0 0 {name=l31 lab=b2}
C {devices/lab_pin.sym} 1620 -250 0 1 {name=l32 lab=vdd}
T {MNC nfet_01v8 W=6 L=0.15 nf=2: P/N 2: c falls fast into MPD, spine rise and fall delays within 1 ps at tt} 1660 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=MNC W=6 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l33 lab=c}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l35 lab=b2}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l36 lab=vss}
T {CwC 1 fF x wire: end buffer inner wire} 1690 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 1650 100 0 0 {name=CwC value="'1e-15*wire'" m=1}
C {devices/lab_pin.sym} 1650 70 0 1 {name=l37 lab=c}
C {devices/lab_pin.sym} 1650 130 0 1 {name=l38 lab=vss}
T {MPD pfet_01v8 W=16 L=0.15 nf=2: pull-up into RP: large enough that RP, not D, sets the rise (24 um moved the ss/ff spread by < 0.04)} 2260 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 -250 0 0 {name=MPD W=16 L=0.15 nf=2 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -280 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 2220 -220 0 1 {name=l40 lab=dp}
C {devices/lab_pin.sym} 2180 -250 0 0 {name=l41 lab=c}
C {devices/lab_pin.sym} 2220 -250 0 1 {name=l42 lab=vdd}
T {MND nfet_01v8 W=8 L=0.15 nf=2: pull-down into RN: its own resistor, so the fall is set apart from the rise} 2260 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -100 0 0 {name=MND W=8 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l43 lab=dn}
C {devices/lab_pin.sym} 2220 -70 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 2180 -100 0 0 {name=l45 lab=c}
C {devices/lab_pin.sym} 2220 -100 0 1 {name=l46 lab=vss}
T {RP res_high_po_1p41 L=1: ~0.51 kohm (head ~0.22 k, x1.29 ss/ff, body x1.44): with the detector fb input sets the spine-end rise} 3000 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 -250 0 0 {name=RP L=1 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -280 0 1 {name=l47 lab=dp}
C {devices/lab_pin.sym} 3000 -220 0 1 {name=l48 lab=out}
C {devices/lab_pin.sym} 2980 -250 0 0 {name=l49 lab=vss}
T {RN res_high_po_1p41 L=1.54: ~0.63 kohm: sets the spine-end fall (the fall sees more of the detector input at ff: longer R, larger MND)} 3000 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 3000 -100 0 0 {name=RN L=1.54 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 3000 -130 0 1 {name=l50 lab=dn}
C {devices/lab_pin.sym} 3000 -70 0 1 {name=l51 lab=out}
C {devices/lab_pin.sym} 2980 -100 0 0 {name=l52 lab=vss}
T {CwO 2 fF x wire: route from the spine end to the detector's fb pin} 3940 -110 0 0 0.2 0.2 {}
C {devices/capa.sym} 3900 -100 0 0 {name=CwO value="'2e-15*wire'" m=1}
C {devices/lab_pin.sym} 3900 -130 0 1 {name=l53 lab=out}
C {devices/lab_pin.sym} 3900 -70 0 1 {name=l54 lab=vss}
