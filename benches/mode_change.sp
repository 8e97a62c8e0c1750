* one test-mode period at TEST_CODE 768 with TEST_EN dropped after DONE
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bukrin_adc.spice
.include $ROOT/build/logic/sar_logic.spice
.include $ROOT/benches/converter_fixture.spice

* STIMULUS
* The input sits 256.5 LSB above mid-scale, just above the transition of 768.
* TEST_EN falls 33 ns after the sample edge, about 20 ns after the test DONE at tt.
.param test_en=1 test_en_end=114n tc9=1 tc8=1 tc7=0 tc6=0 tc5=0 tc4=0 tc3=0 tc2=0 tc1=0 tc0=0
.param lsb={2*vref/1024} level={256.5*lsb}
vinp vinp_src 0 {vcm+level/2}
vinn vinn_src 0 {vcm-level/2}
vstart start_src 0 pulse(0 {vdd} 20n 1n 1n 59n 250n)
vrst_n rst_n_src 0 pwl(0 0 30n 0 31n {vdd})
.save v(start) v(done) v(vdd) v(test_en) v(test_out) v(xdut.ready) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0)
.option klu trtol=1 bypass=1

.control
tran 1n 265n 0 2n
let half = v(vdd)[0] / 2
let t_sample = -1
let t_done = -1
let t_drop = -1
meas tran t_sample when v(start)=$&half fall=1
meas tran t_done when v(done)=$&half rise=1
meas tran t_drop when v(test_en)=$&half fall=1
if t_sample < 0 or t_done < 0 or t_drop < 0
  echo "error: no sample edge, DONE or TEST_EN falling"
  quit 1
end

* READY PULSES AFTER THE SAMPLE EDGE
let high = (v(xdut.ready) gt half) * (time gt t_sample)
let points = length(high)
let before = high[0,points-2]
let after = high[1,points-1]
let rises = mean(after * (1 - before)) * (points - 1)

let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level_$bit find v(code$bit) at=264n
  let code = code + weight * (level_$bit gt half)
  let weight = weight / 2
end
meas tran done_end find v(done) at=264n
meas tran test_out_end find v(test_out) at=264n
let done_held = done_end gt half
let test_out = test_out_end gt half
let drop_after_done_ns = (t_drop - t_done) * 1e9
echo "ready_pulses = $&rises"
echo "done_held = $&done_held"
echo "test_out = $&test_out"
echo "code = $&code"
echo "drop_after_done_ns = $&drop_after_done_ns"
.endc
.end
