Bukrin sample switch bench
.include $ROOT/spice/sample_switch_well.spice

* SUPPLIES AND REFERENCE LEVELS
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VHALF half 0 {vdd/2}
VLOW low 0 {vcm-vref/2}
VREFS refs 0 {vref}
.param steps=1 offset=0 iforce=0 lead=20n track=60n period=250n

* TRACK THROUGH THE CHIP BUFFER
* TRACK stays low for a lead first, so the bootstrap capacitor charges before the switch closes.
VSTART start 0 pulse(0 {vdd} {lead} 1n 1n {track-1n} {period})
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
XDUT vin top track hold vdds 0 sample_switch_well

* LOADS
XDAC top bottom sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=512 mult=512
VBOTTOM bottom 0 {vcm}
* Estimated top-plate wiring
CWIRE top 0 30f
* The two gates of the sequencer that HOLD drives, with their wires
XHOLD0 vdd hold vdd vdd 0 0 vdd vdd hold_out0 sky130_fd_sc_hd__and4_1
XHOLD1 vdd hold vdd vdd 0 0 vdd vdd hold_out1 sky130_fd_sc_hd__and4_1
CHOLD hold 0 10f
IFORCE 0 top pwl(0 0 {lead+20n} 0 {lead+21n} {iforce})

.control
save v(vin) v(top) v(src) v(track) v(hold) v(half) v(low) v(refs) v(vdds) i(vdds)
save v(xdut.xswitch.g) v(xdut.bst) v(xdut.xswitch.bot) v(xdut.xswitch.x) v(xdut.xswitch.p) v(xdut.xswitch.trackb)
save v(xdut.xswitch.mid)
tran 10p 1270n

* GATE STRESS
let g = v(xdut.xswitch.g)
let bst = v(xdut.bst)
let bot = v(xdut.xswitch.bot)
let x = v(xdut.xswitch.x)
let p = v(xdut.xswitch.p)
let tb = v(xdut.xswitch.trackb)
let vgs_max = vecmax(abs(g - v(vin)))
let vgs_top = vecmax(abs(g - v(top)))
if vgs_top > vgs_max
  let vgs_max = vgs_top
end
echo "vgs_max_v = $&vgs_max"

* Every pair of terminals of every device, and those pairs that touch the boosted nodes G, BST and X
let mid = v(xdut.xswitch.mid)
let pairs = vector(33)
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
let pairs[13] = vecmax(abs(x - v(vin)))
let pairs[14] = vecmax(abs(x - v(vdds)))
let pairs[15] = vecmax(abs(x - mid))
let pairs[16] = vecmax(abs(mid - v(vdds)))
let pairs[17] = vecmax(abs(p - mid))
let pairs[18] = vecmax(abs(mid - bot))
let pairs[19] = vecmax(abs(p - bot))
let pairs[20] = vecmax(abs(p - v(vdds)))
let pairs[21] = vecmax(abs(g - p))
let pairs[22] = vecmax(abs(tb - p))
let pairs[23] = vecmax(abs(p))
let pairs[24] = vecmax(abs(tb - v(vdds)))
let pairs[25] = vecmax(abs(v(track) - tb))
let pairs[26] = vecmax(abs(v(track) - v(vdds)))
let pairs[27] = vecmax(abs(v(track)))
let pairs[28] = vecmax(abs(v(hold) - p))
let pairs[29] = vecmax(abs(v(hold) - tb))
let pairs[30] = vecmax(abs(v(track) - v(hold)))
let pairs[31] = vecmax(abs(v(hold)))
let pairs[32] = vecmax(abs(v(track) - p))
let stress_max = vecmax(pairs)
echo "stress_max_v = $&stress_max"
let boosted = vector(12)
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
let boosted[10] = pairs[15]
let boosted[11] = pairs[21]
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
  meas tran gate_low when v(xdut.xswitch.g)=v(low) fall=$&k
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

* ON-RESISTANCE AND HOLD DELAY
* A forced 50 uA flows from the top plate back to the source while the switch is closed, at six
* input levels from 0.4 to 1.4 V. The drop is read 2 ns before TRACK falls, and the same run gives
* the delay from TRACK falling to HOLD rising. The real-number model takes these per-level figures.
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
  tran 20p 86n 0 100p
  let top_end = -1
  let vin_end = -1
  let track_fall = -1
  let hold_rise = -1
  meas tran top_end find v(top) at=78n
  meas tran vin_end find v(vin) at=78n
  meas tran track_fall when v(track)=v(half) fall=1
  meas tran hold_rise when v(hold)=v(half) rise=1 td=30n
  if top_end < 0 | vin_end < 0 | track_fall < 78n | hold_rise < track_fall
    echo "ron_{$count}_ohm = failed"
    echo "ron_ohm = failed"
  else
    let ron = (top_end - vin_end) / 5e-5
    let hold_delay = (hold_rise - track_fall) * 1e9
    echo "level_{$count}_v = $&vin_end"
    echo "ron_{$count}_ohm = $&ron"
    echo "hold_delay_{$count}_ns = $&hold_delay"
    let worst = $ron_text
    if ron > worst
      set ron_text = "$&ron"
    end
  end
  let next = $count + 1
  set count = "$&next"
end
echo "ron_ohm = $ron_text"

* ON-RESISTANCE AT THE END OF A LONG TRACK PHASE
* The 2.0 MS/s range: a 250 ns hold phase charges the bootstrap capacitor, then the switch tracks
* for 250 ns and the drop is read 2 ns before TRACK falls. The gate's drop is its fall against
* the input from 10 ns after the forced current starts to that reading.
alterparam lead = 250n
alterparam track = 250n
alterparam period = 500n
set ron_text = "0"
set drop_text = "0"
set count = 0
repeat 6
  let level = ($count / 5 - 0.5) * $vref_text
  alterparam offset = $&level
  reset
  tran 50p 500n
  let top_end = -1
  let vin_end = -1
  let gate_early = -1
  let vin_early = -1
  let gate_end = -1
  meas tran top_end find v(top) at=498n
  meas tran vin_end find v(vin) at=498n
  meas tran gate_early find v(xdut.xswitch.g) at=281n
  meas tran vin_early find v(vin) at=281n
  meas tran gate_end find v(xdut.xswitch.g) at=498n
  if top_end < 0 | vin_end < 0 | gate_early < 0 | vin_early < 0 | gate_end < 0
    echo "ron_long_track_ohm = failed"
  end
  let ron = (top_end - vin_end) / 5e-5
  let worst = $ron_text
  if ron > worst
    set ron_text = "$&ron"
  end
  let drop = ((gate_early - vin_early) - (gate_end - vin_end)) * 1e3
  let worst = $drop_text
  if drop > worst
    set drop_text = "$&drop"
  end
  let next = $count + 1
  set count = "$&next"
end
echo "ron_long_track_ohm = $ron_text"
echo "gate_drop_long_track_mv = $drop_text"
rusage everything
.endc

.end
