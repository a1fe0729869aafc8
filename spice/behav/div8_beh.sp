* div8_beh: behavioural divide-by-8 (bench aid): three toggle stages.
.subckt div8 in rst out phase5 vdd vss
Xa qa0b in rst qa0 vdd vss tspc_dffr
Bia qa0b vss V = v(vdd,vss) - v(qa0,vss)
Xb qa1b qa0b rst qa1 vdd vss tspc_dffr
Bib qa1b vss V = v(vdd,vss) - v(qa1,vss)
Xc qa2b qa1b rst qa2 vdd vss tspc_dffr
Bic qa2b vss V = v(vdd,vss) - v(qa2,vss)
Bo out vss V = v(qa2,vss)
* phase5: the input period after count 1 (out rises at count 4)
Bp phase5 vss V = v(vdd,vss) * (v(qa0,vss) > 0.5 * v(vdd,vss) && v(qa1b,vss) > 0.5 * v(vdd,vss) && v(qa2b,vss) > 0.5 * v(vdd,vss))
.ends div8
