* settling of a 1.96 V differential step within a 250 ns track phase at 2.0 MS/s
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bukrin_adc.spice
.include $ROOT/build/logic/sar_logic.spice
.include $ROOT/benches/converter_fixture.spice

.param start_period=500n track_time=250n
.include $ROOT/benches/settling_step.spice
.end
