* rx_beh: behavioural receiver, 60 ps delay (bench aid).
.subckt rx in out vdd vss
Xd in out vdd vss bdel td=60p
.ends rx
