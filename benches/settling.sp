* settling of a 1.96 V differential step within one track phase
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bukrin_adc.spice
.include $ROOT/build/logic/sar_logic.spice
.include $ROOT/benches/converter_fixture.spice

.param start_period=250n track_time=60n
.include $ROOT/benches/settling_step.spice
.end
