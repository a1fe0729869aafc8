tspc_dffr: setup and hold at 800 MHz edges (sweep of the data edge against the clock edge)
* cells: tspc_dffr
* Clock: a first rising edge at 0.5 ns sets q to the old value, the rising
* edge under test is at 1.7875 ns (50 %), 60 ps 10-90 % edges. d moves from the
* old to the new value with its 50 % point dl before the tested edge (dl < 0:
* after it), dl from +200 ps to -100 ps in 10 ps steps (31 runs a polarity).
* setup = smallest dl that captures the new value with clk-to-q within 10 % of
* its value at dl = 300 ps; hold = smallest -dl that keeps the old value with
* q disturbed by less than 25 % of vdd (the clk-rise dip of q is up to 15 %). q load 5 fF.
.param dl=300p pol=1
Vdd vdd 0 {vdd}
Vclk clk 0 pwl(0 0 0.5n 0 0.575n {vdd} 1.125n {vdd} 1.2n 0 1.75n 0 1.825n {vdd} 2.375n {vdd} 2.45n 0)
Vd d 0 pwl(0 {(1-pol)*vdd} {1.75n-dl} {(1-pol)*vdd} {1.825n-dl} {pol*vdd})
Vclr clr 0 0
X1 d clk clr q vdd 0 tspc_dffr
Cl q 0 5f
.option method=trap
.tran 2p 2.3n
.control
* set-variables carry figures across runs (each tran makes a new plot)
set te = 1.7875e-9
foreach p 1 0
  alterparam pol = $p
  alterparam dl = 300p
  reset
  tran 2p 2.3n
  let vsv = v(vdd)[0]
  set vs = $&vsv
  meas tran tq when v(q)=0.9 cross=1 td=1.7n
  let c2qv = tq - $te
  set c2q = $&c2qv
  set setup = 1
  set hold = 1
  set k = 0
  repeat 31
    let dlv = 200e-12 - $k*10e-12
    set dls = $&dlv
    alterparam dl = $dls
    reset
    tran 2p 2.3n
    meas tran qend find v(q) at=2.3n
    meas tran qmax max v(q) from=1.75n to=2.3n
    meas tran qmin min v(q) from=1.75n to=2.3n
    let newv = abs($p*$vs - qend)
    if newv lt 0.1*$vs
      meas tran tqk when v(q)=0.9 cross=1 td=1.7n
      if tqk - $te le 1.1*$c2q
        set setup = $dls
      end
    else
      if $p eq 1
        let dist = qmax
      else
        let dist = $vs - qmin
      end
      if (dist lt 0.25*$vs) and ($hold eq 1)
        let hv = -$dls
        set hold = $&hv
      end
    end
    destroy all
    let kk = $k + 1
    set k = $&kk
  end
  if $p eq 1
    set su_r = $setup
    set ho_r = $hold
    set cq_r = $c2q
  else
    set su_f = $setup
    set ho_f = $hold
    set cq_f = $c2q
  end
end
let setup_rise_ps = $su_r*1e12
let hold_rise_ps = $ho_r*1e12
let setup_fall_ps = $su_f*1e12
let hold_fall_ps = $ho_f*1e12
let su_max = setup_rise_ps
if setup_fall_ps gt su_max
  let su_max = setup_fall_ps
end
let ho_max = hold_rise_ps
if hold_fall_ps gt ho_max
  let ho_max = hold_fall_ps
end
let window_ps = su_max + ho_max
let c2q_rise_ps = $cq_r*1e12
let c2q_fall_ps = $cq_f*1e12
foreach v setup_rise_ps hold_rise_ps setup_fall_ps hold_fall_ps window_ps c2q_rise_ps c2q_fall_ps
  print $v
end
.endc
.end
