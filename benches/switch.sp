Bukrin sample switch bench

* SUPPLIES AND REFERENCE LEVELS
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VHALF half 0 {vdd/2}
VLOW low 0 {vcm-vref/2}
VREFS refs 0 {vref}
.param steps=1 offset=0 iforce=0

* TRACK THROUGH THE CHIP BUFFER
VSTART start 0 pulse(0 {vdd} 20n 1n 1n 59n 250n)
XBUF start 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* INPUT
* The source sits at vcm + offset and steps by half the reference during each hold phase,
* so the five samples are 0.4, 1.4, 0.4, 1.4 and 0.9 V. The on-resistance runs set steps to 0.
VLEVEL mid 0 {vcm+offset}
VSTEP src mid pwl(0 {-steps*vref/2} 135n {-steps*vref/2} 136n {steps*vref/2}
+ 385n {steps*vref/2} 386n {-steps*vref/2} 635n {-steps*vref/2} 636n {steps*vref/2}
+ 885n {steps*vref/2} 886n 0)
XRS src vin sky130_fd_pr__res_generic_po W=1 L=9.8 mult=1

* SWITCH UNDER TEST
XDUT vin top track hold vdds 0 sample_switch

* LOADS
XDAC top bottom sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=512 mult=512
VBOTTOM bottom 0 {vcm}
* Estimated top-plate wiring
CWIRE top 0 30f
XAND hold vdd 0 0 vdd vdd ready sky130_fd_sc_hd__and2_1
IFORCE 0 top pwl(0 0 40n 0 41n {iforce})

.control
save v(vin) v(top) v(src) v(track) v(hold) v(half) v(low) v(refs) v(vdds) i(vdds)
save v(xdut.g) v(xdut.bst) v(xdut.bot) v(xdut.x) v(xdut.p) v(xdut.trackb)
tran 10p 1270n

* GATE STRESS
let g = v(xdut.g)
let bst = v(xdut.bst)
let bot = v(xdut.bot)
let x = v(xdut.x)
let p = v(xdut.p)
let tb = v(xdut.trackb)
let vgs_max = vecmax(abs(g - v(vin)))
let vgs_top = vecmax(abs(g - v(top)))
if vgs_top > vgs_max
  let vgs_max = vgs_top
end
echo "vgs_max_v = $&vgs_max"

* Every pair of terminals of every device, and those pairs that touch the boosted nodes G, BST and X
let pairs = vector(28)
let pairs[0] = vecmax(abs(g - v(vin)))
let pairs[1] = vecmax(abs(g - v(top)))
let pairs[2] = vecmax(abs(v(vin) - v(top)))
let pairs[3] = vecmax(abs(g - bot))
let pairs[4] = vecmax(abs(v(vin) - bot))
let pairs[5] = vecmax(abs(tb - bot))
let pairs[6] = vecmax(abs(tb))
let pairs[7] = vecmax(abs(bot))
let pairs[8] = vecmax(abs(g - v(vdds)))
let pairs[9] = vecmax(abs(g - bst))
let pairs[10] = vecmax(abs(bst - v(vdds)))
let pairs[11] = vecmax(abs(x - g))
let pairs[12] = vecmax(abs(x - bst))
let pairs[13] = vecmax(abs(x - bot))
let pairs[14] = vecmax(abs(p - x))
let pairs[15] = vecmax(abs(p - bot))
let pairs[16] = vecmax(abs(p - v(vdds)))
let pairs[17] = vecmax(abs(g - p))
let pairs[18] = vecmax(abs(tb - p))
let pairs[19] = vecmax(abs(p))
let pairs[20] = vecmax(abs(tb - v(vdds)))
let pairs[21] = vecmax(abs(v(track) - tb))
let pairs[22] = vecmax(abs(v(track) - v(vdds)))
let pairs[23] = vecmax(abs(v(track)))
let pairs[24] = vecmax(abs(v(hold) - p))
let pairs[25] = vecmax(abs(v(hold) - tb))
let pairs[26] = vecmax(abs(v(track) - v(hold)))
let pairs[27] = vecmax(abs(v(hold)))
let stress_max = vecmax(pairs)
echo "stress_max_v = $&stress_max"
let boosted = vector(11)
let boosted[0] = pairs[0]
let boosted[1] = pairs[1]
let boosted[2] = pairs[3]
let boosted[3] = pairs[8]
let boosted[4] = pairs[9]
let boosted[5] = pairs[10]
let boosted[6] = pairs[11]
let boosted[7] = pairs[12]
let boosted[8] = pairs[13]
let boosted[9] = pairs[14]
let boosted[10] = pairs[17]
let stress_boosted = vecmax(boosted)
echo "stress_boosted_v = $&stress_boosted"

* HOLD TIMING, PEDESTAL AND DROOP
* Falling edge k of TRACK samples period k - 1. The switch counts as off once its gate is
* below the lowest input, 0.4 V, and the droop window runs from 5 ns after the edge to
* 1.5 ns before the next track phase.
let lsb = v(refs)[0] / 512
let hold_ns = 0
let margin_ns = 1
let droop_lsb = 0
let track_error_mv = 0
let pedestal = vector(5)
let k = 1
while k < 6
  let fall = 0
  let rise = 0
  let gate_low = 0
  meas tran fall when v(track)=v(half) fall=$&k
  meas tran rise when v(hold)=v(half) rise=$&k
  meas tran gate_low when v(xdut.g)=v(low) fall=$&k
  if fall = 0 | rise = 0 | gate_low = 0
    echo "hold_ns = failed"
  end
  let delay = (rise - fall) * 1e9
  if delay > hold_ns
    let hold_ns = delay
  end
  let spare = (rise - gate_low) * 1e9
  if spare < margin_ns
    let margin_ns = spare
  end
  let before = fall - 0.5n
  let start = fall + 5n
  let finish = fall + 188n
  meas tran top_before find v(top) at=$&before
  meas tran src_before find v(src) at=$&before
  meas tran top_start find v(top) at=$&start
  meas tran top_finish find v(top) at=$&finish
  let pedestal[k - 1] = (top_start - top_before) * 1e3
  let error = abs(top_before - src_before) * 1e3
  if k > 1 & error > track_error_mv
    let track_error_mv = error
  end
  let droop = abs(top_finish - top_start) / lsb
  if droop > droop_lsb
    let droop_lsb = droop
  end
  let k = k + 1
end
echo "hold_ns = $&hold_ns"
echo "hold_margin_ns = $&margin_ns"
echo "droop_lsb = $&droop_lsb"
echo "track_error_mv = $&track_error_mv"
let pedestal_low = pedestal[2]
let pedestal_high = pedestal[3]
let pedestal_mid = pedestal[4]
let pedestal_span = vecmax(pedestal[2,4]) - vecmin(pedestal[2,4])
echo "pedestal_low_mv = $&pedestal_low"
echo "pedestal_mid_mv = $&pedestal_mid"
echo "pedestal_high_mv = $&pedestal_high"
echo "pedestal_span_mv = $&pedestal_span"

* POWER
meas tran supply avg i(vdds) from=250n to=1250n
let power_uw = -supply * v(half)[0] * 2 * 1e6
echo "power_uw = $&power_uw"

* ON-RESISTANCE
* A forced 50 uA flows from the top plate back to the source while the switch is closed,
* at six input levels from 0.4 to 1.4 V.
let vref_now = v(refs)[0]
set vref_text = "$&vref_now"
set ron_text = "0"
set count = 0
alterparam steps = 0
alterparam iforce = 5e-5
repeat 6
  let level = ($count / 5 - 0.5) * $vref_text
  alterparam offset = $&level
  reset
  tran 50p 80n
  let top_end = -1
  let vin_end = -1
  meas tran top_end find v(top) at=78n
  meas tran vin_end find v(vin) at=78n
  if top_end < 0 | vin_end < 0
    echo "ron_ohm = failed"
  end
  let ron = (top_end - vin_end) / 5e-5
  let worst = $ron_text
  if ron > worst
    set ron_text = "$&ron"
  end
  let next = $count + 1
  set count = "$&next"
end
echo "ron_ohm = $ron_text"
rusage everything
.endc

.end
