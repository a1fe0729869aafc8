* clkinv_beh: behavioural clock inverter, 20 ps (bench aid).
.subckt clkinv in out vdd vss
Xd in out vdd vss bdel td=20p inv=1
.ends clkinv
