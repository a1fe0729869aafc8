div8: every stage node holds while the input clock is stopped low, then high
* cells: div8
* in: the 800 MHz square of div8_tran.sp (60 ps 10-90 % edges), rst = 1 for
* the first 8 periods as there; then stopped low for 100 ns (80 periods) from
* the middle of a low phase, running again for 24 periods, stopped high for
* 100 ns from the middle of a high phase, running again to the end. The stops
* start and end inside a phase of that level, so in has no extra edge.
* Per stop, over the stop from 2 ns after its start to its end: the drift
* (max - min) of each stage's x, y, o, ob, xb and of out (a change of state
* shows as a drift near vdd; worst_mv is the largest). After each stop: out's
* period over its next two rises (10 ns = still dividing by 8). Stopped low,
* the stages hold o = 0 / 1 / 0 with clk = 0 / 0 / 1; stopped high, o = 1 /
* 0 / 0 with clk = 1 / 1 / 0: every held state of a stage. out loaded by
* 20 fF as in div8_tran.sp. Run: tclsh benches/blk.tcl benches/blocks/div8_hold.sp ss
.param tck=1.25n
.param t1='30.85*tck' t2='135.35*tck' tstop=100n
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} {tck} 75p 75p {tck/2-75p} {tck})
Bin in 0 V = (time > t1 && time < t1+tstop) ? 0 : ((time > t2 && time < t2+tstop) ? v(vdd) : v(ck))
Vrst rst 0 pwl(0 {vdd} {8.75*tck} {vdd} {8.75*tck+75p} 0)
X1 in rst out phase5 vdd 0 div8
Cl out 0 20f
.option method=trap
.tran {tck/100} {t2+tstop+24*tck}
.save v(in) v(out)
+ v(x1.x1.x) v(x1.x1.y) v(x1.o1) v(x1.x1.ob) v(x1.x1.xb)
+ v(x1.x2.x) v(x1.x2.y) v(x1.o2) v(x1.x2.ob) v(x1.x2.xb)
+ v(x1.x3.x) v(x1.x3.y) v(x1.o3) v(x1.x3.ob) v(x1.x3.xb)
.control
* windows: t1 = 30.85 tck = 38.5625 ns, t2 = 135.35 tck = 169.1875 ns (tck = 1.25 ns), each + 2 ns to + 100 ns
run
let worst_mv = 0
* stop lo
meas tran mx max v(x1.x1.x) from=40.5625n to=138.5625n
meas tran mn min v(x1.x1.x) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 1 x: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x1.y) from=40.5625n to=138.5625n
meas tran mn min v(x1.x1.y) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 1 y: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.o1) from=40.5625n to=138.5625n
meas tran mn min v(x1.o1) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 1 o: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x1.ob) from=40.5625n to=138.5625n
meas tran mn min v(x1.x1.ob) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 1 ob: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x1.xb) from=40.5625n to=138.5625n
meas tran mn min v(x1.x1.xb) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 1 xb: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x2.x) from=40.5625n to=138.5625n
meas tran mn min v(x1.x2.x) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 2 x: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x2.y) from=40.5625n to=138.5625n
meas tran mn min v(x1.x2.y) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 2 y: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.o2) from=40.5625n to=138.5625n
meas tran mn min v(x1.o2) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 2 o: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x2.ob) from=40.5625n to=138.5625n
meas tran mn min v(x1.x2.ob) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 2 ob: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x2.xb) from=40.5625n to=138.5625n
meas tran mn min v(x1.x2.xb) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 2 xb: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x3.x) from=40.5625n to=138.5625n
meas tran mn min v(x1.x3.x) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 3 x: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x3.y) from=40.5625n to=138.5625n
meas tran mn min v(x1.x3.y) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 3 y: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.o3) from=40.5625n to=138.5625n
meas tran mn min v(x1.o3) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 3 o: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x3.ob) from=40.5625n to=138.5625n
meas tran mn min v(x1.x3.ob) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 3 ob: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x3.xb) from=40.5625n to=138.5625n
meas tran mn min v(x1.x3.xb) from=40.5625n to=138.5625n
let d_mv = (mx - mn)*1e3
echo "stop lo stage 3 xb: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(out) from=40.5625n to=138.5625n
meas tran mn min v(out) from=40.5625n to=138.5625n
let out_lo_mv = (mx - mn)*1e3
echo "stop lo out: $&mn to $&mx V, drift $&out_lo_mv mV"
meas tran ra when v(out)=0.9 rise=1 from=138.5625n
meas tran rb when v(out)=0.9 rise=2 from=138.5625n
let per_lo_ns = (rb - ra)*1e9
* stop hi
meas tran mx max v(x1.x1.x) from=171.1875n to=269.1875n
meas tran mn min v(x1.x1.x) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 1 x: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x1.y) from=171.1875n to=269.1875n
meas tran mn min v(x1.x1.y) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 1 y: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.o1) from=171.1875n to=269.1875n
meas tran mn min v(x1.o1) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 1 o: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x1.ob) from=171.1875n to=269.1875n
meas tran mn min v(x1.x1.ob) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 1 ob: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x1.xb) from=171.1875n to=269.1875n
meas tran mn min v(x1.x1.xb) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 1 xb: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x2.x) from=171.1875n to=269.1875n
meas tran mn min v(x1.x2.x) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 2 x: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x2.y) from=171.1875n to=269.1875n
meas tran mn min v(x1.x2.y) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 2 y: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.o2) from=171.1875n to=269.1875n
meas tran mn min v(x1.o2) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 2 o: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x2.ob) from=171.1875n to=269.1875n
meas tran mn min v(x1.x2.ob) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 2 ob: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x2.xb) from=171.1875n to=269.1875n
meas tran mn min v(x1.x2.xb) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 2 xb: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x3.x) from=171.1875n to=269.1875n
meas tran mn min v(x1.x3.x) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 3 x: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x3.y) from=171.1875n to=269.1875n
meas tran mn min v(x1.x3.y) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 3 y: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.o3) from=171.1875n to=269.1875n
meas tran mn min v(x1.o3) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 3 o: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x3.ob) from=171.1875n to=269.1875n
meas tran mn min v(x1.x3.ob) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 3 ob: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(x1.x3.xb) from=171.1875n to=269.1875n
meas tran mn min v(x1.x3.xb) from=171.1875n to=269.1875n
let d_mv = (mx - mn)*1e3
echo "stop hi stage 3 xb: $&mn to $&mx V, drift $&d_mv mV"
if d_mv > worst_mv
  let worst_mv = d_mv
end
meas tran mx max v(out) from=171.1875n to=269.1875n
meas tran mn min v(out) from=171.1875n to=269.1875n
let out_hi_mv = (mx - mn)*1e3
echo "stop hi out: $&mn to $&mx V, drift $&out_hi_mv mV"
meas tran ra when v(out)=0.9 rise=1 from=269.1875n
meas tran rb when v(out)=0.9 rise=2 from=269.1875n
let per_hi_ns = (rb - ra)*1e9
print worst_mv out_lo_mv out_hi_mv per_lo_ns per_hi_ns
.endc
.end
