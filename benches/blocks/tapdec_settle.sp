tapdec: settling of the one-hot select after a one-hot change k -> k+-1, and the worst glitch on the other selects
* cells: tapdec
* The tap code is driven as the code register's outputs (30 ps 0-100 % edges,
* all bits together, each with its complement at the same time) through the sequence a0 b0 a1 b1 ... of the transitions
* below, one slot each; transition j is at the start of slot 2j+1. Settling of
* transition j: from the tap bits' mid-swing to the later of sel[new] rising
* through 90 % and sel[old] falling through 10 % (settle); the same to 50 %
* (delay). Glitch: the highest voltage
* on any other sel within the slot of the transition.
* transitions: 0->1 1->2 3->4 7->8 15->16 16->15 8->7 4->3 1->0 31->30 30->31 23->24
.param tslot=1n
Vdd vdd 0 {vdd}
Vt0 t0 0 pwl(0 0 {1*tslot-15p} 0 {1*tslot+15p} {vdd} {3*tslot-15p} {vdd} {3*tslot+15p} 0 {4*tslot-15p} 0 {4*tslot+15p} {vdd} {5*tslot-15p} {vdd} {5*tslot+15p} 0 {6*tslot-15p} 0 {6*tslot+15p} {vdd} {7*tslot-15p} {vdd} {7*tslot+15p} 0 {8*tslot-15p} 0 {8*tslot+15p} {vdd} {9*tslot-15p} {vdd} {9*tslot+15p} 0 {11*tslot-15p} 0 {11*tslot+15p} {vdd} {12*tslot-15p} {vdd} {12*tslot+15p} 0 {13*tslot-15p} 0 {13*tslot+15p} {vdd} {14*tslot-15p} {vdd} {14*tslot+15p} 0 {15*tslot-15p} 0 {15*tslot+15p} {vdd} {17*tslot-15p} {vdd} {17*tslot+15p} 0 {18*tslot-15p} 0 {18*tslot+15p} {vdd} {19*tslot-15p} {vdd} {19*tslot+15p} 0 {21*tslot-15p} 0 {21*tslot+15p} {vdd} {23*tslot-15p} {vdd} {23*tslot+15p} 0)
Vt1 t1 0 pwl(0 0 {3*tslot-15p} 0 {3*tslot+15p} {vdd} {5*tslot-15p} {vdd} {5*tslot+15p} 0 {6*tslot-15p} 0 {6*tslot+15p} {vdd} {7*tslot-15p} {vdd} {7*tslot+15p} 0 {8*tslot-15p} 0 {8*tslot+15p} {vdd} {9*tslot-15p} {vdd} {9*tslot+15p} 0 {11*tslot-15p} 0 {11*tslot+15p} {vdd} {12*tslot-15p} {vdd} {12*tslot+15p} 0 {13*tslot-15p} 0 {13*tslot+15p} {vdd} {14*tslot-15p} {vdd} {14*tslot+15p} 0 {15*tslot-15p} 0 {15*tslot+15p} {vdd} {16*tslot-15p} {vdd} {16*tslot+15p} 0 {18*tslot-15p} 0 {18*tslot+15p} {vdd} {23*tslot-15p} {vdd} {23*tslot+15p} 0)
Vt2 t2 0 pwl(0 0 {5*tslot-15p} 0 {5*tslot+15p} {vdd} {7*tslot-15p} {vdd} {7*tslot+15p} 0 {8*tslot-15p} 0 {8*tslot+15p} {vdd} {9*tslot-15p} {vdd} {9*tslot+15p} 0 {11*tslot-15p} 0 {11*tslot+15p} {vdd} {12*tslot-15p} {vdd} {12*tslot+15p} 0 {13*tslot-15p} 0 {13*tslot+15p} {vdd} {15*tslot-15p} {vdd} {15*tslot+15p} 0 {18*tslot-15p} 0 {18*tslot+15p} {vdd} {23*tslot-15p} {vdd} {23*tslot+15p} 0)
Vt3 t3 0 pwl(0 0 {7*tslot-15p} 0 {7*tslot+15p} {vdd} {9*tslot-15p} {vdd} {9*tslot+15p} 0 {11*tslot-15p} 0 {11*tslot+15p} {vdd} {13*tslot-15p} {vdd} {13*tslot+15p} 0 {18*tslot-15p} 0 {18*tslot+15p} {vdd} {22*tslot-15p} {vdd} {22*tslot+15p} 0 {23*tslot-15p} 0 {23*tslot+15p} {vdd})
Vt4 t4 0 pwl(0 0 {9*tslot-15p} 0 {9*tslot+15p} {vdd} {11*tslot-15p} {vdd} {11*tslot+15p} 0 {18*tslot-15p} 0 {18*tslot+15p} {vdd})
* the complements, as the register's second outputs (here ideal, with the true bits)
Btn0 tn0 0 V={vdd}-v(t0)
Btn1 tn1 0 V={vdd}-v(t1)
Btn2 tn2 0 V={vdd}-v(t2)
Btn3 tn3 0 V={vdd}-v(t3)
Btn4 tn4 0 V={vdd}-v(t4)
X1 t4 t3 t2 t1 t0 tn4 tn3 tn2 tn1 tn0 s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1 s0 vdd 0 tapdec
* each sel drives one entry gate's select input (MEQ 1 um + MES 1 um; 1.6 x at tap 0)
.param csel=3f
Cs0 s0 0 {csel}
Cs1 s1 0 {csel}
Cs2 s2 0 {csel}
Cs3 s3 0 {csel}
Cs4 s4 0 {csel}
Cs5 s5 0 {csel}
Cs6 s6 0 {csel}
Cs7 s7 0 {csel}
Cs8 s8 0 {csel}
Cs9 s9 0 {csel}
Cs10 s10 0 {csel}
Cs11 s11 0 {csel}
Cs12 s12 0 {csel}
Cs13 s13 0 {csel}
Cs14 s14 0 {csel}
Cs15 s15 0 {csel}
Cs16 s16 0 {csel}
Cs17 s17 0 {csel}
Cs18 s18 0 {csel}
Cs19 s19 0 {csel}
Cs20 s20 0 {csel}
Cs21 s21 0 {csel}
Cs22 s22 0 {csel}
Cs23 s23 0 {csel}
Cs24 s24 0 {csel}
Cs25 s25 0 {csel}
Cs26 s26 0 {csel}
Cs27 s27 0 {csel}
Cs28 s28 0 {csel}
Cs29 s29 0 {csel}
Cs30 s30 0 {csel}
Cs31 s31 0 {csel}
.option method=trap
.tran 2p {24.5*tslot} 0 5p
.control
run
let vd = v(vdd)[0]
compose olds values 0 1 3 7 15 16 8 4 1 31 30 23
compose news values 1 2 4 8 16 15 7 3 0 30 31 24
let settle = vector(12)*0
let glitch = vector(12)*0
let delay50 = vector(12)*0
let fails = 0
let j = 0
while j < 12
  let t0 = (2*j + 1)*1e-9
  let tw = t0 + 0.9e-9
  let kold = olds[j]
  let knew = news[j]
  let tr = -1
  let tf = -1
  let vhi = 0.9*vd
  let vlo = 0.1*vd
  meas tran tr when v(s$&knew)=$&vhi rise=1 td=$&t0
  meas tran tf when v(s$&kold)=$&vlo fall=1 td=$&t0
  let s = tr
  if tf > tr
    let s = tf
  end
  if tr < t0 | tf < t0 | tr > tw | tf > tw
    let fails = fails + 1
  end
  let settle[j] = (s - t0)*1e12
  let vmid = 0.5*vd
  let tr5 = -1
  let tf5 = -1
  meas tran tr5 when v(s$&knew)=$&vmid rise=1 td=$&t0
  meas tran tf5 when v(s$&kold)=$&vmid fall=1 td=$&t0
  let s5 = tr5
  if tf5 > tr5
    let s5 = tf5
  end
  let delay50[j] = (s5 - t0)*1e12
  let g = 0
  let k = 0
  while k < 32
    if k <> kold & k <> knew
      let vm = 0
      meas tran vm max v(s$&k) from=$&t0 to=$&tw
      if vm > g
        let g = vm
      end
    end
    let k = k + 1
  end
  let glitch[j] = g*1000
  let j = j + 1
end
echo "settling per transition (ps): $&settle"
echo "50 % delay per transition (ps): $&delay50"
echo "worst glitch per transition (mV): $&glitch"
let settle_max_ps = maximum(settle)
let glitch_max_mv = maximum(glitch)
let delay50_max_ps = maximum(delay50)
print fails settle_max_ps delay50_max_ps glitch_max_mv
.endc
.end
