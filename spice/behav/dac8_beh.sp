* dac8_beh: behavioural 8-bit DAC (bench aid): VDD/2 +- 300 mV at 1.8 V, ratiometric.
.subckt dac8 c7 c6 c5 c4 c3 c2 c1 c0 vout vdd vss
Bc code vss V = (v(c0,vss)>v(vdd,vss)/2 ? 1:0) + (v(c1,vss)>v(vdd,vss)/2 ? 2:0) + (v(c2,vss)>v(vdd,vss)/2 ? 4:0)
+ + (v(c3,vss)>v(vdd,vss)/2 ? 8:0) + (v(c4,vss)>v(vdd,vss)/2 ? 16:0) + (v(c5,vss)>v(vdd,vss)/2 ? 32:0)
+ + (v(c6,vss)>v(vdd,vss)/2 ? 64:0) + (v(c7,vss)>v(vdd,vss)/2 ? 128:0)
Bo vout vss V = v(vdd,vss) * (1/3 + v(code,vss)/256/3)
.ends dac8
