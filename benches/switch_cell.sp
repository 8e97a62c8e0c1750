Bukrin sample switch cell on-resistance bench
.include $ROOT/spice/sample_switch_well.spice

* SUPPLIES
VDD vdd 0 {vdd}
VDDS vdds 0 {vdd}
VREFS refs 0 {vref}
.param offset=0

* TRACK THROUGH THE CHIP BUFFER
* TRACK stays low for 20 ns first, so the bootstrap capacitor charges before the switch closes.
VSTART start 0 pulse(0 {vdd} 20n 1n 1n 59n 250n)
XBUF start 0 0 vdd vdd track sky130_fd_sc_hd__buf_2

* INPUT
VLEVEL src 0 {vcm+offset}
XRS src vin sky130_fd_pr__res_generic_po W=1 L=9.8 mult=1

* SWITCH UNDER TEST
XDUT vin top track hold vdds 0 sample_switch_well

* LOADS
XDAC top bottom sky130_fd_pr__cap_mim_m3_1 W=2 L=2 m=512 mult=512
VBOTTOM bottom 0 {vcm}
XAND hold vdd 0 0 vdd vdd ready sky130_fd_sc_hd__and2_1
IFORCE 0 top pwl(0 0 40n 0 41n 5e-5)

.control
save v(vin) v(top) v(refs)

* ON-RESISTANCE
* 50 uA flows from the top plate back to the source while the switch is closed,
* at six input levels from 0.4 to 1.4 V. A short first run reads the reference level.
tran 50p 1n
let vref_now = v(refs)[0]
set vref_text = "$&vref_now"
set ron_text = "0"
set count = 0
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
