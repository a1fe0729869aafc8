* line bench test
Vdd vdd 0 {vdd}
Vin in 0 pulse(0 {vdd} 1n 60p 60p 0.6n 1.25n)
Xi in out vdd 0 test_inv
C1 out 0 5f
.tran 1p 5n
.meas tran tpd trig v(in) val={vdd/2} rise=2 targ v(out) val={vdd/2} fall=2
.control
run
print tpd
echo "coarse_range_ns = 2.1"
.endc
.end
