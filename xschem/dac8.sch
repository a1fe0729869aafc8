v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac8: 8-bit res_high_po string DAC, taps 0.6..1.2 V at vdd 1.8 (ratiometric), binary switch tree.} -400 -700 0 0 0 0.2 0.2 {}
T {Lower half of the tree (taps 0..127, 0.6..0.9 V): nfet_01v8_lvt; upper half (128..255, 0.9..1.2 V): pfet_01v8_lvt.} -400 -670 0 0 0 0.2 0.2 {}
T {lvt on both: at 0.9 V, ss, nfet_01v8 is 51 kohm*um and pfet_01v8 (body at vdd) 234 kohm*um at ff; lvt gives 15 and 18 (dac8_char, docs/notes/dac8.md).} -400 -640 0 0 0 0.2 0.2 {}
T {Known fail: settling to 1/2 LSB in 10 ns is not met (dac8_step); see docs/notes/dac8.md for the 4-way tree that halves the depth.} -400 -610 0 0 0 0.2 0.2 {}
T {MIN/MIP W=0.42/1.0: code complements, static; they drive up to 128 switch gates (cb[0]), edge < 1 ns is enough} -260 -60 0 0 0 0.2 0.2 {}
T {RT, RB: 0p35 L=15 (15.9 kohm) = 256 units: sets the tap range to vdd/3..2vdd/3; 0p35 tracks the wide units within 1 % over corners} 40 -460 0 0 0 0.2 0.2 {}
T {RU: res_high_po W=12 L=1 (62 ohm): 768 units in all = 47.6 kohm, 68 uW at tt (limit 100 uW); Thevenin at mid 11.9 kohm} 40 -330 0 0 0 0.2 0.2 {}
T {(m= is ignored by ngspice on the kit resistor subcircuits: the unit is one wide resistor, not a parallel count)} 40 -300 0 0 0 0.2 0.2 {}
T {tree nfets W=1 L=0.15: 4 kohm at 0.9 V tt; wider does not help, node C grows as R falls (notes)} 200 -120 0 0 0 0.2 0.2 {}
T {tree pfets W=2 L=0.35 (lvt minimum L): 7.7 kohm at 0.9 V tt} 200 320 0 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -200 0 0 {name=p1 lab=code[7:0]}
C {devices/opin.sym} -400 -160 0 0 {name=p2 lab=vout}
C {devices/iopin.sym} -400 -120 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -400 -80 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=MIN[7:0] W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 70 0 1 {name=l1 lab=cb[7:0]}
C {devices/lab_pin.sym} -180 130 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} -220 100 0 0 {name=l3 lab=code[7:0]}
C {devices/lab_pin.sym} -180 100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -200 0 0 0 {name=MIP[7:0] W=1.0 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -180 30 0 1 {name=l5 lab=cb[7:0]}
C {devices/lab_pin.sym} -180 -30 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} -220 0 0 0 {name=l7 lab=code[7:0]}
C {devices/lab_pin.sym} -180 0 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 0 0 {name=RT L=15.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l10 lab=t[256]}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -300 0 0 {name=RU[255:0] W=12 L=1.0 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l12 lab=t[256:1]}
C {devices/lab_pin.sym} 0 -270 0 1 {name=l13 lab=t[255:0]}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -200 0 0 {name=RB L=15.0 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l15 lab=t[0]}
C {devices/lab_pin.sym} 0 -170 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1E[63:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l18 lab=n1[63],n1[62],n1[61],n1[60],n1[59],n1[58],n1[57],n1[56],n1[55],n1[54],n1[53],n1[52],n1[51],n1[50],n1[49],n1[48],n1[47],n1[46],n1[45],n1[44],n1[43],n1[42],n1[41],n1[40],n1[39],n1[38],n1[37],n1[36],n1[35],n1[34],n1[33],n1[32],n1[31],n1[30],n1[29],n1[28],n1[27],n1[26],n1[25],n1[24],n1[23],n1[22],n1[21],n1[20],n1[19],n1[18],n1[17],n1[16],n1[15],n1[14],n1[13],n1[12],n1[11],n1[10],n1[9],n1[8],n1[7],n1[6],n1[5],n1[4],n1[3],n1[2],n1[1],n1[0]}
C {devices/lab_pin.sym} 220 30 0 1 {name=l19 lab=t[126],t[124],t[122],t[120],t[118],t[116],t[114],t[112],t[110],t[108],t[106],t[104],t[102],t[100],t[98],t[96],t[94],t[92],t[90],t[88],t[86],t[84],t[82],t[80],t[78],t[76],t[74],t[72],t[70],t[68],t[66],t[64],t[62],t[60],t[58],t[56],t[54],t[52],t[50],t[48],t[46],t[44],t[42],t[40],t[38],t[36],t[34],t[32],t[30],t[28],t[26],t[24],t[22],t[20],t[18],t[16],t[14],t[12],t[10],t[8],t[6],t[4],t[2],t[0]}
C {devices/lab_pin.sym} 180 0 0 0 {name=l20 lab=cb[0]}
C {devices/lab_pin.sym} 220 0 0 1 {name=l21 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 200 0 0 {name=MN1O[63:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 170 0 1 {name=l22 lab=n1[63],n1[62],n1[61],n1[60],n1[59],n1[58],n1[57],n1[56],n1[55],n1[54],n1[53],n1[52],n1[51],n1[50],n1[49],n1[48],n1[47],n1[46],n1[45],n1[44],n1[43],n1[42],n1[41],n1[40],n1[39],n1[38],n1[37],n1[36],n1[35],n1[34],n1[33],n1[32],n1[31],n1[30],n1[29],n1[28],n1[27],n1[26],n1[25],n1[24],n1[23],n1[22],n1[21],n1[20],n1[19],n1[18],n1[17],n1[16],n1[15],n1[14],n1[13],n1[12],n1[11],n1[10],n1[9],n1[8],n1[7],n1[6],n1[5],n1[4],n1[3],n1[2],n1[1],n1[0]}
C {devices/lab_pin.sym} 220 230 0 1 {name=l23 lab=t[127],t[125],t[123],t[121],t[119],t[117],t[115],t[113],t[111],t[109],t[107],t[105],t[103],t[101],t[99],t[97],t[95],t[93],t[91],t[89],t[87],t[85],t[83],t[81],t[79],t[77],t[75],t[73],t[71],t[69],t[67],t[65],t[63],t[61],t[59],t[57],t[55],t[53],t[51],t[49],t[47],t[45],t[43],t[41],t[39],t[37],t[35],t[33],t[31],t[29],t[27],t[25],t[23],t[21],t[19],t[17],t[15],t[13],t[11],t[9],t[7],t[5],t[3],t[1]}
C {devices/lab_pin.sym} 180 200 0 0 {name=l24 lab=code[0]}
C {devices/lab_pin.sym} 220 200 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MP1E[63:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 30 0 1 {name=l26 lab=n1[127],n1[126],n1[125],n1[124],n1[123],n1[122],n1[121],n1[120],n1[119],n1[118],n1[117],n1[116],n1[115],n1[114],n1[113],n1[112],n1[111],n1[110],n1[109],n1[108],n1[107],n1[106],n1[105],n1[104],n1[103],n1[102],n1[101],n1[100],n1[99],n1[98],n1[97],n1[96],n1[95],n1[94],n1[93],n1[92],n1[91],n1[90],n1[89],n1[88],n1[87],n1[86],n1[85],n1[84],n1[83],n1[82],n1[81],n1[80],n1[79],n1[78],n1[77],n1[76],n1[75],n1[74],n1[73],n1[72],n1[71],n1[70],n1[69],n1[68],n1[67],n1[66],n1[65],n1[64]}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l27 lab=t[254],t[252],t[250],t[248],t[246],t[244],t[242],t[240],t[238],t[236],t[234],t[232],t[230],t[228],t[226],t[224],t[222],t[220],t[218],t[216],t[214],t[212],t[210],t[208],t[206],t[204],t[202],t[200],t[198],t[196],t[194],t[192],t[190],t[188],t[186],t[184],t[182],t[180],t[178],t[176],t[174],t[172],t[170],t[168],t[166],t[164],t[162],t[160],t[158],t[156],t[154],t[152],t[150],t[148],t[146],t[144],t[142],t[140],t[138],t[136],t[134],t[132],t[130],t[128]}
C {devices/lab_pin.sym} 480 0 0 0 {name=l28 lab=code[0]}
C {devices/lab_pin.sym} 520 0 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MP1O[63:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 520 230 0 1 {name=l30 lab=n1[127],n1[126],n1[125],n1[124],n1[123],n1[122],n1[121],n1[120],n1[119],n1[118],n1[117],n1[116],n1[115],n1[114],n1[113],n1[112],n1[111],n1[110],n1[109],n1[108],n1[107],n1[106],n1[105],n1[104],n1[103],n1[102],n1[101],n1[100],n1[99],n1[98],n1[97],n1[96],n1[95],n1[94],n1[93],n1[92],n1[91],n1[90],n1[89],n1[88],n1[87],n1[86],n1[85],n1[84],n1[83],n1[82],n1[81],n1[80],n1[79],n1[78],n1[77],n1[76],n1[75],n1[74],n1[73],n1[72],n1[71],n1[70],n1[69],n1[68],n1[67],n1[66],n1[65],n1[64]}
C {devices/lab_pin.sym} 520 170 0 1 {name=l31 lab=t[255],t[253],t[251],t[249],t[247],t[245],t[243],t[241],t[239],t[237],t[235],t[233],t[231],t[229],t[227],t[225],t[223],t[221],t[219],t[217],t[215],t[213],t[211],t[209],t[207],t[205],t[203],t[201],t[199],t[197],t[195],t[193],t[191],t[189],t[187],t[185],t[183],t[181],t[179],t[177],t[175],t[173],t[171],t[169],t[167],t[165],t[163],t[161],t[159],t[157],t[155],t[153],t[151],t[149],t[147],t[145],t[143],t[141],t[139],t[137],t[135],t[133],t[131],t[129]}
C {devices/lab_pin.sym} 480 200 0 0 {name=l32 lab=cb[0]}
C {devices/lab_pin.sym} 520 200 0 1 {name=l33 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=MN2E[31:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l34 lab=n2[31],n2[30],n2[29],n2[28],n2[27],n2[26],n2[25],n2[24],n2[23],n2[22],n2[21],n2[20],n2[19],n2[18],n2[17],n2[16],n2[15],n2[14],n2[13],n2[12],n2[11],n2[10],n2[9],n2[8],n2[7],n2[6],n2[5],n2[4],n2[3],n2[2],n2[1],n2[0]}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=n1[62],n1[60],n1[58],n1[56],n1[54],n1[52],n1[50],n1[48],n1[46],n1[44],n1[42],n1[40],n1[38],n1[36],n1[34],n1[32],n1[30],n1[28],n1[26],n1[24],n1[22],n1[20],n1[18],n1[16],n1[14],n1[12],n1[10],n1[8],n1[6],n1[4],n1[2],n1[0]}
C {devices/lab_pin.sym} 780 0 0 0 {name=l36 lab=cb[1]}
C {devices/lab_pin.sym} 820 0 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 200 0 0 {name=MN2O[31:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 820 170 0 1 {name=l38 lab=n2[31],n2[30],n2[29],n2[28],n2[27],n2[26],n2[25],n2[24],n2[23],n2[22],n2[21],n2[20],n2[19],n2[18],n2[17],n2[16],n2[15],n2[14],n2[13],n2[12],n2[11],n2[10],n2[9],n2[8],n2[7],n2[6],n2[5],n2[4],n2[3],n2[2],n2[1],n2[0]}
C {devices/lab_pin.sym} 820 230 0 1 {name=l39 lab=n1[63],n1[61],n1[59],n1[57],n1[55],n1[53],n1[51],n1[49],n1[47],n1[45],n1[43],n1[41],n1[39],n1[37],n1[35],n1[33],n1[31],n1[29],n1[27],n1[25],n1[23],n1[21],n1[19],n1[17],n1[15],n1[13],n1[11],n1[9],n1[7],n1[5],n1[3],n1[1]}
C {devices/lab_pin.sym} 780 200 0 0 {name=l40 lab=code[1]}
C {devices/lab_pin.sym} 820 200 0 1 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 0 0 0 {name=MP2E[31:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l42 lab=n2[63],n2[62],n2[61],n2[60],n2[59],n2[58],n2[57],n2[56],n2[55],n2[54],n2[53],n2[52],n2[51],n2[50],n2[49],n2[48],n2[47],n2[46],n2[45],n2[44],n2[43],n2[42],n2[41],n2[40],n2[39],n2[38],n2[37],n2[36],n2[35],n2[34],n2[33],n2[32]}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l43 lab=n1[126],n1[124],n1[122],n1[120],n1[118],n1[116],n1[114],n1[112],n1[110],n1[108],n1[106],n1[104],n1[102],n1[100],n1[98],n1[96],n1[94],n1[92],n1[90],n1[88],n1[86],n1[84],n1[82],n1[80],n1[78],n1[76],n1[74],n1[72],n1[70],n1[68],n1[66],n1[64]}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l44 lab=code[1]}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l45 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 200 0 0 {name=MP2O[31:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 230 0 1 {name=l46 lab=n2[63],n2[62],n2[61],n2[60],n2[59],n2[58],n2[57],n2[56],n2[55],n2[54],n2[53],n2[52],n2[51],n2[50],n2[49],n2[48],n2[47],n2[46],n2[45],n2[44],n2[43],n2[42],n2[41],n2[40],n2[39],n2[38],n2[37],n2[36],n2[35],n2[34],n2[33],n2[32]}
C {devices/lab_pin.sym} 1120 170 0 1 {name=l47 lab=n1[127],n1[125],n1[123],n1[121],n1[119],n1[117],n1[115],n1[113],n1[111],n1[109],n1[107],n1[105],n1[103],n1[101],n1[99],n1[97],n1[95],n1[93],n1[91],n1[89],n1[87],n1[85],n1[83],n1[81],n1[79],n1[77],n1[75],n1[73],n1[71],n1[69],n1[67],n1[65]}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l48 lab=cb[1]}
C {devices/lab_pin.sym} 1120 200 0 1 {name=l49 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 0 0 0 {name=MN3E[15:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l50 lab=n3[15],n3[14],n3[13],n3[12],n3[11],n3[10],n3[9],n3[8],n3[7],n3[6],n3[5],n3[4],n3[3],n3[2],n3[1],n3[0]}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l51 lab=n2[30],n2[28],n2[26],n2[24],n2[22],n2[20],n2[18],n2[16],n2[14],n2[12],n2[10],n2[8],n2[6],n2[4],n2[2],n2[0]}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l52 lab=cb[2]}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l53 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 200 0 0 {name=MN3O[15:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l54 lab=n3[15],n3[14],n3[13],n3[12],n3[11],n3[10],n3[9],n3[8],n3[7],n3[6],n3[5],n3[4],n3[3],n3[2],n3[1],n3[0]}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l55 lab=n2[31],n2[29],n2[27],n2[25],n2[23],n2[21],n2[19],n2[17],n2[15],n2[13],n2[11],n2[9],n2[7],n2[5],n2[3],n2[1]}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l56 lab=code[2]}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MP3E[15:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 30 0 1 {name=l58 lab=n3[31],n3[30],n3[29],n3[28],n3[27],n3[26],n3[25],n3[24],n3[23],n3[22],n3[21],n3[20],n3[19],n3[18],n3[17],n3[16]}
C {devices/lab_pin.sym} 1720 -30 0 1 {name=l59 lab=n2[62],n2[60],n2[58],n2[56],n2[54],n2[52],n2[50],n2[48],n2[46],n2[44],n2[42],n2[40],n2[38],n2[36],n2[34],n2[32]}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l60 lab=code[2]}
C {devices/lab_pin.sym} 1720 0 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 200 0 0 {name=MP3O[15:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l62 lab=n3[31],n3[30],n3[29],n3[28],n3[27],n3[26],n3[25],n3[24],n3[23],n3[22],n3[21],n3[20],n3[19],n3[18],n3[17],n3[16]}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l63 lab=n2[63],n2[61],n2[59],n2[57],n2[55],n2[53],n2[51],n2[49],n2[47],n2[45],n2[43],n2[41],n2[39],n2[37],n2[35],n2[33]}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l64 lab=cb[2]}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l65 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=MN4E[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l66 lab=n4[7],n4[6],n4[5],n4[4],n4[3],n4[2],n4[1],n4[0]}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l67 lab=n3[14],n3[12],n3[10],n3[8],n3[6],n3[4],n3[2],n3[0]}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l68 lab=cb[3]}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l69 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MN4O[7:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2020 170 0 1 {name=l70 lab=n4[7],n4[6],n4[5],n4[4],n4[3],n4[2],n4[1],n4[0]}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l71 lab=n3[15],n3[13],n3[11],n3[9],n3[7],n3[5],n3[3],n3[1]}
C {devices/lab_pin.sym} 1980 200 0 0 {name=l72 lab=code[3]}
C {devices/lab_pin.sym} 2020 200 0 1 {name=l73 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=MP4E[7:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l74 lab=n4[15],n4[14],n4[13],n4[12],n4[11],n4[10],n4[9],n4[8]}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l75 lab=n3[30],n3[28],n3[26],n3[24],n3[22],n3[20],n3[18],n3[16]}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l76 lab=code[3]}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l77 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 200 0 0 {name=MP4O[7:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l78 lab=n4[15],n4[14],n4[13],n4[12],n4[11],n4[10],n4[9],n4[8]}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l79 lab=n3[31],n3[29],n3[27],n3[25],n3[23],n3[21],n3[19],n3[17]}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l80 lab=cb[3]}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l81 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 0 0 0 {name=MN5E[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l82 lab=n5[3],n5[2],n5[1],n5[0]}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l83 lab=n4[6],n4[4],n4[2],n4[0]}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l84 lab=cb[4]}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l85 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 200 0 0 {name=MN5O[3:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2620 170 0 1 {name=l86 lab=n5[3],n5[2],n5[1],n5[0]}
C {devices/lab_pin.sym} 2620 230 0 1 {name=l87 lab=n4[7],n4[5],n4[3],n4[1]}
C {devices/lab_pin.sym} 2580 200 0 0 {name=l88 lab=code[4]}
C {devices/lab_pin.sym} 2620 200 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 0 0 0 {name=MP5E[3:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 30 0 1 {name=l90 lab=n5[7],n5[6],n5[5],n5[4]}
C {devices/lab_pin.sym} 2920 -30 0 1 {name=l91 lab=n4[14],n4[12],n4[10],n4[8]}
C {devices/lab_pin.sym} 2880 0 0 0 {name=l92 lab=code[4]}
C {devices/lab_pin.sym} 2920 0 0 1 {name=l93 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2900 200 0 0 {name=MP5O[3:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2920 230 0 1 {name=l94 lab=n5[7],n5[6],n5[5],n5[4]}
C {devices/lab_pin.sym} 2920 170 0 1 {name=l95 lab=n4[15],n4[13],n4[11],n4[9]}
C {devices/lab_pin.sym} 2880 200 0 0 {name=l96 lab=cb[4]}
C {devices/lab_pin.sym} 2920 200 0 1 {name=l97 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 0 0 0 {name=MN6E[1:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 -30 0 1 {name=l98 lab=n6[1],n6[0]}
C {devices/lab_pin.sym} 3220 30 0 1 {name=l99 lab=n5[2],n5[0]}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l100 lab=cb[5]}
C {devices/lab_pin.sym} 3220 0 0 1 {name=l101 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 200 0 0 {name=MN6O[1:0] W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3220 170 0 1 {name=l102 lab=n6[1],n6[0]}
C {devices/lab_pin.sym} 3220 230 0 1 {name=l103 lab=n5[3],n5[1]}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l104 lab=code[5]}
C {devices/lab_pin.sym} 3220 200 0 1 {name=l105 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=MP6E[1:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 30 0 1 {name=l106 lab=n6[3],n6[2]}
C {devices/lab_pin.sym} 3520 -30 0 1 {name=l107 lab=n5[6],n5[4]}
C {devices/lab_pin.sym} 3480 0 0 0 {name=l108 lab=code[5]}
C {devices/lab_pin.sym} 3520 0 0 1 {name=l109 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 200 0 0 {name=MP6O[1:0] W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3520 230 0 1 {name=l110 lab=n6[3],n6[2]}
C {devices/lab_pin.sym} 3520 170 0 1 {name=l111 lab=n5[7],n5[5]}
C {devices/lab_pin.sym} 3480 200 0 0 {name=l112 lab=cb[5]}
C {devices/lab_pin.sym} 3520 200 0 1 {name=l113 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 0 0 0 {name=MN7E W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 -30 0 1 {name=l114 lab=n7[0]}
C {devices/lab_pin.sym} 3820 30 0 1 {name=l115 lab=n6[0]}
C {devices/lab_pin.sym} 3780 0 0 0 {name=l116 lab=cb[6]}
C {devices/lab_pin.sym} 3820 0 0 1 {name=l117 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 200 0 0 {name=MN7O W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3820 170 0 1 {name=l118 lab=n7[0]}
C {devices/lab_pin.sym} 3820 230 0 1 {name=l119 lab=n6[1]}
C {devices/lab_pin.sym} 3780 200 0 0 {name=l120 lab=code[6]}
C {devices/lab_pin.sym} 3820 200 0 1 {name=l121 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 0 0 0 {name=MP7E W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 30 0 1 {name=l122 lab=n7[1]}
C {devices/lab_pin.sym} 4120 -30 0 1 {name=l123 lab=n6[2]}
C {devices/lab_pin.sym} 4080 0 0 0 {name=l124 lab=code[6]}
C {devices/lab_pin.sym} 4120 0 0 1 {name=l125 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4100 200 0 0 {name=MP7O W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4120 230 0 1 {name=l126 lab=n7[1]}
C {devices/lab_pin.sym} 4120 170 0 1 {name=l127 lab=n6[3]}
C {devices/lab_pin.sym} 4080 200 0 0 {name=l128 lab=cb[6]}
C {devices/lab_pin.sym} 4120 200 0 1 {name=l129 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 0 0 0 {name=MN8 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 -30 0 1 {name=l130 lab=vout}
C {devices/lab_pin.sym} 4420 30 0 1 {name=l131 lab=n7[0]}
C {devices/lab_pin.sym} 4380 0 0 0 {name=l132 lab=cb[7]}
C {devices/lab_pin.sym} 4420 0 0 1 {name=l133 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 200 0 0 {name=MP8 W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4420 230 0 1 {name=l134 lab=vout}
C {devices/lab_pin.sym} 4420 170 0 1 {name=l135 lab=n7[1]}
C {devices/lab_pin.sym} 4380 200 0 0 {name=l136 lab=cb[7]}
C {devices/lab_pin.sym} 4420 200 0 1 {name=l137 lab=vdd}
T {Cw1: route from the DAC to the StrongARM input, about 100 um of met2} 2950 -80 0 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 0 0 0 {name=Cw1 value="'5e-15*wire'" m=1}
C {devices/lab_pin.sym} 3000 -30 0 1 {name=l138 lab=vout}
C {devices/lab_pin.sym} 3000 30 0 1 {name=l139 lab=vss}
