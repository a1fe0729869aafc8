* spine_beh: behavioural spine replica, 250 ps (bench aid).
.subckt spine in out vdd vss
Xd in out vdd vss bdel td=250p
.ends spine
