* one conversion of an odd code, +1.5 LSB converts to 513
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bukrin_adc.spice
.include $ROOT/build/logic/sar_logic.spice
.include $ROOT/benches/converter_fixture.spice

* STIMULUS
.param test_en=0 test_en_end=1 tc9=0 tc8=0 tc7=0 tc6=0 tc5=0 tc4=0 tc3=0 tc2=0 tc1=0 tc0=0
.param lsb={2*vref/1024} level={1.5*lsb}
vinp vinp_src 0 {vcm+level/2}
vinn vinn_src 0 {vcm-level/2}
vstart start_src 0 pulse(0 {vdd} 20n 1n 1n 59n 250n)
vrst_n rst_n_src 0 pwl(0 0 30n 0 31n {vdd})
.save v(done) v(vdd) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.option klu trtol=1 bypass=1

.control
tran 1n 265n 0 2n
let half = v(vdd)[0] / 2
let t_done = -1
meas tran t_done when v(done)=$&half rise=1
if t_done < 0
  echo "error: no DONE"
  quit 1
end
let code = 0
let weight = 512
foreach bit 9 8 7 6 5 4 3 2 1 0
  meas tran level_$bit find v(code$bit) at=264n
  let code = code + weight * (level_$bit gt half)
  let weight = weight / 2
end
let code0 = level_0 gt half
echo "code = $&code"
echo "code0 = $&code0"
.endc
.end
