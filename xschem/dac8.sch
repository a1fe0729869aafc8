v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac8 (second cut): 8-bit segmented R-2R ladder of res_high_po, R = 80 kohm, 2R = 160 kohm (one device each).} -700 -520 0 0 0.25 0.25 {}
T {code[7:6]: three unary 2R legs RU[2:0] (thermometer u[2:0]); code[5:0]: R-2R ladder n[5:0] joined to vout by arm RA5.} -700 -490 0 0 0.2 0.2 {}
T {Every leg is switched between vdd and vss by a CMOS inverter: ladder sources are the supply rails, so the ladder is exactly linear in code (no reference droop).} -700 -465 0 0 0.2 0.2 {}
T {Ladder Thevenin at vout = 2R/4 = 40 k; RB = RC = 40 k to vdd and vss make vout = vdd/3 + vdd*code/768 (0.600..1.198 V at 1.8 V, ratiometric), Rout = 13.3 k.} -700 -440 0 0 0.2 0.2 {}
T {Why segmented: a plain R-2R needs ~400 um2 in the MSB leg for 3-sigma DNL < 0.5 LSB (kit: 2.06 %/sqrt(W*L)); its poly-substrate C (0.106 fF/um2) then misses 10 ns at ss.} -700 -415 0 0 0.2 0.2 {}
T {Unary MSBs halve the weight of the worst transition, so each leg needs 1/4 the matching area. Sizes, mismatch and settling: doc/notes/dac8.md.} -700 -390 0 0 0.2 0.2 {}
C {devices/ipin.sym} -900 -300 0 0 {name=p1 lab=code[7:0]}
C {devices/opin.sym} -900 -260 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -900 -220 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -900 -180 0 0 {name=p4 lab=vss}
T {MPI/MNI 1.0/0.42: code complements for the low bits; each drives one leg inverter gate (~27 fF): < 0.2 ns, static otherwise} -720 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 0 0 0 {name=MPI[5:0] W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -580 30 0 1 {name=l2 lab=cb[5:0]}
C {devices/lab_pin.sym} -620 0 0 0 {name=l3 lab=code[5:0]}
C {devices/lab_pin.sym} -580 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=MNI[5:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 70 0 1 {name=l5 lab=cb[5:0]}
C {devices/lab_pin.sym} -620 100 0 0 {name=l6 lab=code[5:0]}
C {devices/lab_pin.sym} -580 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} -580 100 0 1 {name=l8 lab=vss}
T {MPL W=16 / MNL W=4 (L=0.15): leg switches. Ron 262 / 245 ohm at tt (4.2 / 0.98 kohm*um), 306 / 355 at ss: 0.2 % of 2R,} -480 -180 0 0 0.2 0.2 {}
T {which keeps the ladder-ratio error from Ron below 0.1 LSB of DNL (0.25 LSB per kohm, notes). Standard Vt: 1.8 V of gate drive on both.} -480 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 0 0 0 {name=MPL[5:0] W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -380 30 0 1 {name=l10 lab=s[5:0]}
C {devices/lab_pin.sym} -420 0 0 0 {name=l11 lab=cb[5:0]}
C {devices/lab_pin.sym} -380 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 100 0 0 {name=MNL[5:0] W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 70 0 1 {name=l13 lab=s[5:0]}
C {devices/lab_pin.sym} -420 100 0 0 {name=l14 lab=cb[5:0]}
C {devices/lab_pin.sym} -380 130 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} -380 100 0 1 {name=l16 lab=vss}
T {Thermometer decode of code[7:6], active low into the leg inverters: ub[0] = NOR(c7,c6), ub[1] = NOT c7, ub[2] = NAND(c7,c6).} -720 220 0 0 0.2 0.2 {}
T {Each drives one leg inverter gate (~27 fF). NOR pfets W=2 (two in series), others minimum: < 0.3 ns, settling is set by the ladder.} -720 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 300 0 0 {name=MP1 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 270 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} -580 330 0 1 {name=l18 lab=nx}
C {devices/lab_pin.sym} -620 300 0 0 {name=l19 lab=code[7]}
C {devices/lab_pin.sym} -580 300 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -600 400 0 0 {name=MP2 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 370 0 1 {name=l21 lab=nx}
C {devices/lab_pin.sym} -580 430 0 1 {name=l22 lab=ub[0]}
C {devices/lab_pin.sym} -620 400 0 0 {name=l23 lab=code[6]}
C {devices/lab_pin.sym} -580 400 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -600 500 0 0 {name=MN1 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -580 470 0 1 {name=l25 lab=ub[0]}
C {devices/lab_pin.sym} -620 500 0 0 {name=l26 lab=code[7]}
C {devices/lab_pin.sym} -580 530 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -580 500 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -500 500 0 0 {name=MN2 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -480 470 0 1 {name=l29 lab=ub[0]}
C {devices/lab_pin.sym} -520 500 0 0 {name=l30 lab=code[6]}
C {devices/lab_pin.sym} -480 530 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} -480 500 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -400 300 0 0 {name=MP3 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 270 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} -380 330 0 1 {name=l34 lab=ub[1]}
C {devices/lab_pin.sym} -420 300 0 0 {name=l35 lab=code[7]}
C {devices/lab_pin.sym} -380 300 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -400 400 0 0 {name=MN3 W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -380 370 0 1 {name=l37 lab=ub[1]}
C {devices/lab_pin.sym} -420 400 0 0 {name=l38 lab=code[7]}
C {devices/lab_pin.sym} -380 430 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} -380 400 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 300 0 0 {name=MP4 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 270 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -280 330 0 1 {name=l42 lab=ub[2]}
C {devices/lab_pin.sym} -320 300 0 0 {name=l43 lab=code[7]}
C {devices/lab_pin.sym} -280 300 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} -200 300 0 0 {name=MP5 W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 270 0 1 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -180 330 0 1 {name=l46 lab=ub[2]}
C {devices/lab_pin.sym} -220 300 0 0 {name=l47 lab=code[6]}
C {devices/lab_pin.sym} -180 300 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -300 400 0 0 {name=MN4 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 370 0 1 {name=l49 lab=ub[2]}
C {devices/lab_pin.sym} -320 400 0 0 {name=l50 lab=code[7]}
C {devices/lab_pin.sym} -280 430 0 1 {name=l51 lab=ny}
C {devices/lab_pin.sym} -280 400 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -300 500 0 0 {name=MN5 W=0.84 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -280 470 0 1 {name=l53 lab=ny}
C {devices/lab_pin.sym} -320 500 0 0 {name=l54 lab=code[6]}
C {devices/lab_pin.sym} -280 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} -280 500 0 1 {name=l56 lab=vss}
T {MPU/MNU: unary leg switches, same sizes as MPL/MNL so every 2R leg carries the same Ron.} -160 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -100 400 0 0 {name=MPU[2:0] W=16 L=0.15 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 370 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} -80 430 0 1 {name=l58 lab=u[2:0]}
C {devices/lab_pin.sym} -120 400 0 0 {name=l59 lab=ub[2:0]}
C {devices/lab_pin.sym} -80 400 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} -100 500 0 0 {name=MNU[2:0] W=4 L=0.15 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -80 470 0 1 {name=l61 lab=u[2:0]}
C {devices/lab_pin.sym} -120 500 0 0 {name=l62 lab=ub[2:0]}
C {devices/lab_pin.sym} -80 530 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} -80 500 0 1 {name=l64 lab=vss}
T {Resistor lengths from the kit model (head 345.8/(weff+0.156) + 325*(L+0.247)/weff ohm, weff = W - 0.001 - 0.0672*max(0.69-W,0)).} 60 -180 0 0 0.2 0.2 {}
T {One width (0.35) for every resistor: the kit shifts weff by +-0.01 um at ss/ff (sw_polycd), so mixed widths lose their ratio (0.65 LSB DNL at ss with 0.35/0.45/0.55).} 60 -160 0 0 0.2 0.2 {}
T {W=0.35 (minimum) is set by settling into the netlist's poly C (doubled by the symbol's m=1, notes); mismatch 3-sigma DNL 0.68 LSB: open, notes.} 60 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 0 0 0 {name=RL[4:0] W=0.35 L=159.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l65 lab=s[4:0]}
C {devices/lab_pin.sym} 100 30 0 1 {name=l66 lab=n[4:0]}
C {devices/lab_pin.sym} 80 0 0 0 {name=l67 lab=vss}
T {RL5: 2R W=0.35 L=159.6 (bit 5 leg; wider costs settling, see notes)} 160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RL5 W=0.35 L=159.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l68 lab=s[5]}
C {devices/lab_pin.sym} 200 30 0 1 {name=l69 lab=n[5]}
C {devices/lab_pin.sym} 180 0 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RT W=0.35 L=159.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l71 lab=n[0]}
C {devices/lab_pin.sym} 300 30 0 1 {name=l72 lab=vss}
C {devices/lab_pin.sym} 280 0 0 0 {name=l73 lab=vss}
T {RA[4:0]: R W=0.35 L=79.32 (ladder arms below bit 5, minimum W)} 60 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 200 0 0 {name=RA[4:0] W=0.35 L=79.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 100 170 0 1 {name=l74 lab=n[4:0]}
C {devices/lab_pin.sym} 100 230 0 1 {name=l75 lab=n[5:1]}
C {devices/lab_pin.sym} 80 200 0 0 {name=l76 lab=vss}
T {RA5: R W=0.35 L=79.32 (arm into vout; same W as every ladder resistor: see the W note above)} 160 270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 200 0 0 {name=RA5 W=0.35 L=79.32 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l77 lab=n[5]}
C {devices/lab_pin.sym} 200 230 0 1 {name=l78 lab=vout}
C {devices/lab_pin.sym} 180 200 0 0 {name=l79 lab=vss}
T {RU[2:0]: 2R W=0.35 L=159.6 (unary legs, 64 LSB each; their C on vout sets settling)} 260 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 200 0 0 {name=RU[2:0] W=0.35 L=159.6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 170 0 1 {name=l80 lab=u[2:0]}
C {devices/lab_pin.sym} 300 230 0 1 {name=l81 lab=vout}
C {devices/lab_pin.sym} 280 200 0 0 {name=l82 lab=vss}
T {RB, RC: R/2 W=0.35 L=39.17 (40 k = ladder Thevenin: gain 1/3, offset vdd/3; they set no linearity, so minimum W, least C on vout)} 360 100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=RB W=0.35 L=39.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 400 230 0 1 {name=l84 lab=vout}
C {devices/lab_pin.sym} 380 200 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 200 0 0 {name=RC W=0.35 L=39.17 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 500 170 0 1 {name=l86 lab=vout}
C {devices/lab_pin.sym} 500 230 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 480 200 0 0 {name=l88 lab=vss}
T {Cw1: route from vout to the StrongARM input, 5 fF x wire (the bench adds the 20 fF input and its wire)} 560 120 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 200 0 0 {name=Cw1 value="'5e-15*wire'" m=1}
C {devices/lab_pin.sym} 600 170 0 1 {name=l89 lab=vout}
C {devices/lab_pin.sym} 600 230 0 1 {name=l90 lab=vss}
