* bdel: behavioural buffer with a set delay (bench aid, no transistors).
* x slews at VDD/(2 td) towards the rail the input points to (the input read
* at VDD/2 through a smooth step), held at the rails by a stiff clamp, so from
* a rail it crosses VDD/2 td after the input did and reaches the other rail
* after 2 td; the output is a smooth step of x. Valid while 2 td is less than
* the half period it sees.
.subckt bdel in out vdd vss td=100p inv=0
Cx x vss 1p
Rx x vss 1e15
Bx vss x I = 1p * v(vdd,vss)/(2*{td}) * tanh((v(in,vss) - v(vdd,vss)/2)/0.03)
+ - 0.5 * (max(v(x,vss) - v(vdd,vss), 0) - max(-v(x,vss), 0))
Bo out vss V = {inv} ? v(vdd,vss)*(1 - 1/(1+exp(-(v(x,vss)-v(vdd,vss)/2)/0.02))) : v(vdd,vss)/(1+exp(-(v(x,vss)-v(vdd,vss)/2)/0.02))
.ends bdel
