* outbuf_beh: behavioural output buffer, 60 ps, inverting like the transistor
* buffer (one inverter after the fine line's) (bench aid).
.subckt outbuf in out vdd vss
Xd in out vdd vss bdel td=60p inv=1
.ends outbuf
