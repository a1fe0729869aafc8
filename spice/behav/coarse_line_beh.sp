* coarse_line_beh: behavioural coarse line (bench aid): 32 taps of 90 ps,
* an OR of the selected taps after a 100 ps tree. Port order as the symbol.
.subckt coarse_line in sel31 sel30 sel29 sel28 sel27 sel26 sel25 sel24 sel23 sel22 sel21 sel20 sel19 sel18 sel17 sel16 sel15 sel14 sel13 sel12 sel11 sel10 sel9 sel8 sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0 out vdd vss
Xt0 in t0 vdd vss bdel td=90p
Xt1 t0 t1 vdd vss bdel td=90p
Xt2 t1 t2 vdd vss bdel td=90p
Xt3 t2 t3 vdd vss bdel td=90p
Xt4 t3 t4 vdd vss bdel td=90p
Xt5 t4 t5 vdd vss bdel td=90p
Xt6 t5 t6 vdd vss bdel td=90p
Xt7 t6 t7 vdd vss bdel td=90p
Xt8 t7 t8 vdd vss bdel td=90p
Xt9 t8 t9 vdd vss bdel td=90p
Xt10 t9 t10 vdd vss bdel td=90p
Xt11 t10 t11 vdd vss bdel td=90p
Xt12 t11 t12 vdd vss bdel td=90p
Xt13 t12 t13 vdd vss bdel td=90p
Xt14 t13 t14 vdd vss bdel td=90p
Xt15 t14 t15 vdd vss bdel td=90p
Xt16 t15 t16 vdd vss bdel td=90p
Xt17 t16 t17 vdd vss bdel td=90p
Xt18 t17 t18 vdd vss bdel td=90p
Xt19 t18 t19 vdd vss bdel td=90p
Xt20 t19 t20 vdd vss bdel td=90p
Xt21 t20 t21 vdd vss bdel td=90p
Xt22 t21 t22 vdd vss bdel td=90p
Xt23 t22 t23 vdd vss bdel td=90p
Xt24 t23 t24 vdd vss bdel td=90p
Xt25 t24 t25 vdd vss bdel td=90p
Xt26 t25 t26 vdd vss bdel td=90p
Xt27 t26 t27 vdd vss bdel td=90p
Xt28 t27 t28 vdd vss bdel td=90p
Xt29 t28 t29 vdd vss bdel td=90p
Xt30 t29 t30 vdd vss bdel td=90p
Xt31 t30 t31 vdd vss bdel td=90p
Bor o vss V = max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(max(0, v(sel0,vss)*v(t0,vss)), v(sel1,vss)*v(t1,vss)), v(sel2,vss)*v(t2,vss)), v(sel3,vss)*v(t3,vss)), v(sel4,vss)*v(t4,vss)), v(sel5,vss)*v(t5,vss)), v(sel6,vss)*v(t6,vss)), v(sel7,vss)*v(t7,vss)), v(sel8,vss)*v(t8,vss)), v(sel9,vss)*v(t9,vss)), v(sel10,vss)*v(t10,vss)), v(sel11,vss)*v(t11,vss)), v(sel12,vss)*v(t12,vss)), v(sel13,vss)*v(t13,vss)), v(sel14,vss)*v(t14,vss)), v(sel15,vss)*v(t15,vss)), v(sel16,vss)*v(t16,vss)), v(sel17,vss)*v(t17,vss)), v(sel18,vss)*v(t18,vss)), v(sel19,vss)*v(t19,vss)), v(sel20,vss)*v(t20,vss)), v(sel21,vss)*v(t21,vss)), v(sel22,vss)*v(t22,vss)), v(sel23,vss)*v(t23,vss)), v(sel24,vss)*v(t24,vss)), v(sel25,vss)*v(t25,vss)), v(sel26,vss)*v(t26,vss)), v(sel27,vss)*v(t27,vss)), v(sel28,vss)*v(t28,vss)), v(sel29,vss)*v(t29,vss)), v(sel30,vss)*v(t30,vss)), v(sel31,vss)*v(t31,vss)) / v(vdd,vss)
Xtree o out vdd vss bdel td=100p
.ends coarse_line
