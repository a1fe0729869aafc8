* fine_line_beh: behavioural fine line (bench aid): inverting like the
* transistor line (two loaded stages and an output inverter); 150 ps at code 0, 3 ps a
* code, in two slewing stages of half the delay each (as bdel) so that it
* settles within a half period at 800 MHz.
.subckt fine_line in f5 f4 f3 f2 f1 f0 out vdd vss
Bc code vss V = (v(f0,vss)>v(vdd,vss)/2 ? 1:0) + (v(f1,vss)>v(vdd,vss)/2 ? 2:0) + (v(f2,vss)>v(vdd,vss)/2 ? 4:0)
+ + (v(f3,vss)>v(vdd,vss)/2 ? 8:0) + (v(f4,vss)>v(vdd,vss)/2 ? 16:0) + (v(f5,vss)>v(vdd,vss)/2 ? 32:0)
Cx x vss 1p
Rx x vss 1e15
Bx vss x I = 1p * v(vdd,vss)/(150p + 3p*v(code,vss)) * tanh((v(in,vss) - v(vdd,vss)/2)/0.03)
+ - 0.5 * (max(v(x,vss) - v(vdd,vss), 0) - max(-v(x,vss), 0))
Cy y vss 1p
Ry y vss 1e15
By vss y I = 1p * v(vdd,vss)/(150p + 3p*v(code,vss)) * tanh((v(x,vss) - v(vdd,vss)/2)/0.03)
+ - 0.5 * (max(v(y,vss) - v(vdd,vss), 0) - max(-v(y,vss), 0))
Bo out vss V = v(vdd,vss)*(1 - 1/(1+exp(-(v(y,vss)-v(vdd,vss)/2)/0.02)))
.ends fine_line
