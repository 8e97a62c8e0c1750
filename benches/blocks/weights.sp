DAC bit weights, switch offset and held top-plate capacitance
.include $ROOT/spice/sample_switch_well.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vrefp_source vrefp_src 0 {vref}
rrefp vrefp_src vrefp 10
vrefn_source vrefn_src 0 0
rrefn vrefn_src vrefn 10

* INPUTS
* Both sides sit at the common mode, so the held difference is the switches' own offset.
vinp vinp_src 0 {vcm}
vinn vinn_src 0 {vcm}
rinp vinp_src vinp 500
rinn vinn_src vinn 500
vstart start_src 0 pulse(0 {vdd} 20n 1n 1n 59n 1)
xbuf_start start_src 0 0 vdd_bench vdd_bench start sky130_fd_sc_hd__buf_2
xbuf_clkc 0 0 0 vdd_bench vdd_bench clkc sky130_fd_sc_hd__buf_2

* DAC CONTROLS
* In the order of a conversion just below mid-scale (DP8, then DN7 to DN0) and then its mirror
* (DN8, then DP7 to DP0), so the top plates stay within 0.25 V of the common mode as in a
* conversion. Each rises 15 ns after the one before, from 100 ns.
vdp8 dp8_src 0 pwl(0 0 100n 0 100.1n {vdd})
xbuf_dp8 dp8_src 0 0 vdd_bench vdd_bench dp8 sky130_fd_sc_hd__buf_2
vdp7 dp7_src 0 pwl(0 0 250n 0 250.1n {vdd})
xbuf_dp7 dp7_src 0 0 vdd_bench vdd_bench dp7 sky130_fd_sc_hd__buf_2
vdp6 dp6_src 0 pwl(0 0 265n 0 265.1n {vdd})
xbuf_dp6 dp6_src 0 0 vdd_bench vdd_bench dp6 sky130_fd_sc_hd__buf_2
vdp5 dp5_src 0 pwl(0 0 280n 0 280.1n {vdd})
xbuf_dp5 dp5_src 0 0 vdd_bench vdd_bench dp5 sky130_fd_sc_hd__buf_2
vdp4 dp4_src 0 pwl(0 0 295n 0 295.1n {vdd})
xbuf_dp4 dp4_src 0 0 vdd_bench vdd_bench dp4 sky130_fd_sc_hd__buf_2
vdp3 dp3_src 0 pwl(0 0 310n 0 310.1n {vdd})
xbuf_dp3 dp3_src 0 0 vdd_bench vdd_bench dp3 sky130_fd_sc_hd__buf_2
vdp2 dp2_src 0 pwl(0 0 325n 0 325.1n {vdd})
xbuf_dp2 dp2_src 0 0 vdd_bench vdd_bench dp2 sky130_fd_sc_hd__buf_2
vdp1 dp1_src 0 pwl(0 0 340n 0 340.1n {vdd})
xbuf_dp1 dp1_src 0 0 vdd_bench vdd_bench dp1 sky130_fd_sc_hd__buf_2
vdp0 dp0_src 0 pwl(0 0 355n 0 355.1n {vdd})
xbuf_dp0 dp0_src 0 0 vdd_bench vdd_bench dp0 sky130_fd_sc_hd__buf_2
vdn8 dn8_src 0 pwl(0 0 235n 0 235.1n {vdd})
xbuf_dn8 dn8_src 0 0 vdd_bench vdd_bench dn8 sky130_fd_sc_hd__buf_2
vdn7 dn7_src 0 pwl(0 0 115n 0 115.1n {vdd})
xbuf_dn7 dn7_src 0 0 vdd_bench vdd_bench dn7 sky130_fd_sc_hd__buf_2
vdn6 dn6_src 0 pwl(0 0 130n 0 130.1n {vdd})
xbuf_dn6 dn6_src 0 0 vdd_bench vdd_bench dn6 sky130_fd_sc_hd__buf_2
vdn5 dn5_src 0 pwl(0 0 145n 0 145.1n {vdd})
xbuf_dn5 dn5_src 0 0 vdd_bench vdd_bench dn5 sky130_fd_sc_hd__buf_2
vdn4 dn4_src 0 pwl(0 0 160n 0 160.1n {vdd})
xbuf_dn4 dn4_src 0 0 vdd_bench vdd_bench dn4 sky130_fd_sc_hd__buf_2
vdn3 dn3_src 0 pwl(0 0 175n 0 175.1n {vdd})
xbuf_dn3 dn3_src 0 0 vdd_bench vdd_bench dn3 sky130_fd_sc_hd__buf_2
vdn2 dn2_src 0 pwl(0 0 190n 0 190.1n {vdd})
xbuf_dn2 dn2_src 0 0 vdd_bench vdd_bench dn2 sky130_fd_sc_hd__buf_2
vdn1 dn1_src 0 pwl(0 0 205n 0 205.1n {vdd})
xbuf_dn1 dn1_src 0 0 vdd_bench vdd_bench dn1 sky130_fd_sc_hd__buf_2
vdn0 dn0_src 0 pwl(0 0 220n 0 220.1n {vdd})
xbuf_dn0 dn0_src 0 0 vdd_bench vdd_bench dn0 sky130_fd_sc_hd__buf_2

* CONVERTER CORE WITHOUT THE LOOP
xswitch_p vinp topp start hold_p vdd 0 sample_switch_well
xswitch_n vinn topn start hold_n vdd 0 sample_switch_well
xdac_p topp dp0 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8
+ vrefp vrefn vdd 0 cdac
xdac_n topn dn0 dn1 dn2 dn3 dn4 dn5 dn6 dn7 dn8 dp1 dp2 dp3 dp4 dp5 dp6 dp7 dp8
+ vrefp vrefn vdd 0 cdac
xcomparator topp topn clkc outp outn vdd 0 comparator

* WIRE AND OUTPUT LOADS
* the same estimates as the top level
ctopp topp 0 10f
ctopn topn 0 10f

* CHARGE INTO THE HELD P PLATE
* 20 uA for 10 ns after the last control edge, measured through vcharge, so the plate's
* capacitance is charge over step with the switch open.
icharge 0 charge_in pwl(0 0 375n 0 375.1n 20u 385.1n 20u 385.2n 0)
vcharge charge_in topp 0
coutp outp 0 8f
coutn outn 0 8f

.save v(topp) v(topn) i(vcharge)
.option klu
.csparam lsb = {2*vref/1024}

.control
* SWITCH OFFSET
* The switches' turn-off needs a 20 ps step: with 1 ns the held difference came out up to seven
* times too large in a mismatch sample.
tran 0.02n 100n 0 0.02n
meas tran held find v(topp) at=95n
meas tran held_n find v(topn) at=95n
let switch_offset_mv = (held - held_n) * 1e3
echo "switch_offset_mv = $&switch_offset_mv"

* BIT WEIGHTS AND HELD CAPACITANCE
tran 0.1n 392n 0 1n
meas tran before_p8 find v(topp) at=99.5n
meas tran before_n_p8 find v(topn) at=99.5n
meas tran after_p8 find v(topp) at=114n
meas tran after_n_p8 find v(topn) at=114n
let step = abs((after_p8 - after_n_p8) - (before_p8 - before_n_p8)) / lsb
echo "step_p_8_lsb = $&step"
meas tran before_p7 find v(topp) at=249.5n
meas tran before_n_p7 find v(topn) at=249.5n
meas tran after_p7 find v(topp) at=264n
meas tran after_n_p7 find v(topn) at=264n
let step = abs((after_p7 - after_n_p7) - (before_p7 - before_n_p7)) / lsb
echo "step_p_7_lsb = $&step"
meas tran before_p6 find v(topp) at=264.5n
meas tran before_n_p6 find v(topn) at=264.5n
meas tran after_p6 find v(topp) at=279n
meas tran after_n_p6 find v(topn) at=279n
let step = abs((after_p6 - after_n_p6) - (before_p6 - before_n_p6)) / lsb
echo "step_p_6_lsb = $&step"
meas tran before_p5 find v(topp) at=279.5n
meas tran before_n_p5 find v(topn) at=279.5n
meas tran after_p5 find v(topp) at=294n
meas tran after_n_p5 find v(topn) at=294n
let step = abs((after_p5 - after_n_p5) - (before_p5 - before_n_p5)) / lsb
echo "step_p_5_lsb = $&step"
meas tran before_p4 find v(topp) at=294.5n
meas tran before_n_p4 find v(topn) at=294.5n
meas tran after_p4 find v(topp) at=309n
meas tran after_n_p4 find v(topn) at=309n
let step = abs((after_p4 - after_n_p4) - (before_p4 - before_n_p4)) / lsb
echo "step_p_4_lsb = $&step"
meas tran before_p3 find v(topp) at=309.5n
meas tran before_n_p3 find v(topn) at=309.5n
meas tran after_p3 find v(topp) at=324n
meas tran after_n_p3 find v(topn) at=324n
let step = abs((after_p3 - after_n_p3) - (before_p3 - before_n_p3)) / lsb
echo "step_p_3_lsb = $&step"
meas tran before_p2 find v(topp) at=324.5n
meas tran before_n_p2 find v(topn) at=324.5n
meas tran after_p2 find v(topp) at=339n
meas tran after_n_p2 find v(topn) at=339n
let step = abs((after_p2 - after_n_p2) - (before_p2 - before_n_p2)) / lsb
echo "step_p_2_lsb = $&step"
meas tran before_p1 find v(topp) at=339.5n
meas tran before_n_p1 find v(topn) at=339.5n
meas tran after_p1 find v(topp) at=354n
meas tran after_n_p1 find v(topn) at=354n
let step = abs((after_p1 - after_n_p1) - (before_p1 - before_n_p1)) / lsb
echo "step_p_1_lsb = $&step"
meas tran before_p0 find v(topp) at=354.5n
meas tran before_n_p0 find v(topn) at=354.5n
meas tran after_p0 find v(topp) at=369n
meas tran after_n_p0 find v(topn) at=369n
let step = abs((after_p0 - after_n_p0) - (before_p0 - before_n_p0)) / lsb
echo "step_p_0_lsb = $&step"
meas tran before_n8 find v(topp) at=234.5n
meas tran before_n_n8 find v(topn) at=234.5n
meas tran after_n8 find v(topp) at=249n
meas tran after_n_n8 find v(topn) at=249n
let step = abs((after_n8 - after_n_n8) - (before_n8 - before_n_n8)) / lsb
echo "step_n_8_lsb = $&step"
meas tran before_n7 find v(topp) at=114.5n
meas tran before_n_n7 find v(topn) at=114.5n
meas tran after_n7 find v(topp) at=129n
meas tran after_n_n7 find v(topn) at=129n
let step = abs((after_n7 - after_n_n7) - (before_n7 - before_n_n7)) / lsb
echo "step_n_7_lsb = $&step"
meas tran before_n6 find v(topp) at=129.5n
meas tran before_n_n6 find v(topn) at=129.5n
meas tran after_n6 find v(topp) at=144n
meas tran after_n_n6 find v(topn) at=144n
let step = abs((after_n6 - after_n_n6) - (before_n6 - before_n_n6)) / lsb
echo "step_n_6_lsb = $&step"
meas tran before_n5 find v(topp) at=144.5n
meas tran before_n_n5 find v(topn) at=144.5n
meas tran after_n5 find v(topp) at=159n
meas tran after_n_n5 find v(topn) at=159n
let step = abs((after_n5 - after_n_n5) - (before_n5 - before_n_n5)) / lsb
echo "step_n_5_lsb = $&step"
meas tran before_n4 find v(topp) at=159.5n
meas tran before_n_n4 find v(topn) at=159.5n
meas tran after_n4 find v(topp) at=174n
meas tran after_n_n4 find v(topn) at=174n
let step = abs((after_n4 - after_n_n4) - (before_n4 - before_n_n4)) / lsb
echo "step_n_4_lsb = $&step"
meas tran before_n3 find v(topp) at=174.5n
meas tran before_n_n3 find v(topn) at=174.5n
meas tran after_n3 find v(topp) at=189n
meas tran after_n_n3 find v(topn) at=189n
let step = abs((after_n3 - after_n_n3) - (before_n3 - before_n_n3)) / lsb
echo "step_n_3_lsb = $&step"
meas tran before_n2 find v(topp) at=189.5n
meas tran before_n_n2 find v(topn) at=189.5n
meas tran after_n2 find v(topp) at=204n
meas tran after_n_n2 find v(topn) at=204n
let step = abs((after_n2 - after_n_n2) - (before_n2 - before_n_n2)) / lsb
echo "step_n_2_lsb = $&step"
meas tran before_n1 find v(topp) at=204.5n
meas tran before_n_n1 find v(topn) at=204.5n
meas tran after_n1 find v(topp) at=219n
meas tran after_n_n1 find v(topn) at=219n
let step = abs((after_n1 - after_n_n1) - (before_n1 - before_n_n1)) / lsb
echo "step_n_1_lsb = $&step"
meas tran before_n0 find v(topp) at=219.5n
meas tran before_n_n0 find v(topn) at=219.5n
meas tran after_n0 find v(topp) at=234n
meas tran after_n_n0 find v(topn) at=234n
let step = abs((after_n0 - after_n_n0) - (before_n0 - before_n_n0)) / lsb
echo "step_n_0_lsb = $&step"

* TOP-PLATE CAPACITANCE
meas tran plate_before find v(topp) at=374.5n
meas tran plate_after find v(topp) at=391n
meas tran charge integ i(vcharge) from=374.5n to=391n
let plate_step = plate_after - plate_before
if plate_step < 1m
  echo "error: the held P plate did not take the charge"
  quit 1
end
let top_cap_ff = charge / plate_step * 1e15
echo "top_cap_ff = $&top_cap_ff"
rusage
.endc
.end
