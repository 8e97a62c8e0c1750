ready detector settling delay, driven by kit buffers into a comparator-sized clock load

* SUPPLIES
vready vdd_ready 0 {vdd}
vlogic vdd_logic 0 {vdd}

* DRIVE
* Each decision is a 1 ns pulse, between the 0.7 ns at ff_hot and the 1.5 ns at ss_cold that
* OUTP stays high in comparator_timing before the comparator resets. OUTP fires first and OUTN
* second, so both input paths are timed.
vrun run_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 1 2)
voutp outp_source 0 pulse(0 {vdd} 15n 0.1n 0.1n 1n 100n)
voutn outn_source 0 pulse(0 {vdd} 30n 0.1n 0.1n 1n 100n)
xrun run_source 0 0 vdd_logic vdd_logic run sky130_fd_sc_hd__buf_2
xfire vdd_logic 0 0 vdd_logic vdd_logic fire sky130_fd_sc_hd__buf_2
xoutp outp_source 0 0 vdd_logic vdd_logic outp sky130_fd_sc_hd__buf_2
xoutn outn_source 0 0 vdd_logic vdd_logic outn sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xready outp outn run fire ready clkc settled vdd_ready 0 ready_detector

* LOADS
* inv_4 has 0.99 um2 of gate, against 0.95 um2 on the comparator's CLK.
xclock_load clkc 0 0 vdd_logic vdd_logic clock_load sky130_fd_sc_hd__inv_4
xreadyload0 ready 0 0 vdd_logic vdd_logic ready_load0 sky130_fd_sc_hd__inv_1
xreadyload1 ready 0 0 vdd_logic vdd_logic ready_load1 sky130_fd_sc_hd__inv_1
xsettledload0 settled 0 0 vdd_logic vdd_logic settled_load0 sky130_fd_sc_hd__inv_1
xsettledload1 settled 0 0 vdd_logic vdd_logic settled_load1 sky130_fd_sc_hd__inv_1
cwire_ready ready 0 5f
cwire_settled settled 0 5f
cwire_clkc clkc 0 5f

.control
save v(clkc) v(ready) v(vdd_ready)
tran 10p 45n
let half = v(vdd_ready)[0] / 2

* TIMING
* CLKC rises first when RUN rises, then once after each decision.
let clock_first = -1
let clock_fall_p = -1
let clock_fall_n = -1
let clock_rise_p = -1
let clock_rise_n = -1
let ready_rise_p = -1
let ready_rise_n = -1
let ready_fall_p = -1
let ready_fall_n = -1
meas tran clock_first when v(clkc)=$&half rise=1
meas tran clock_rise_p when v(clkc)=$&half rise=2
meas tran clock_rise_n when v(clkc)=$&half rise=3
meas tran clock_fall_p when v(clkc)=$&half fall=1
meas tran clock_fall_n when v(clkc)=$&half fall=2
meas tran ready_rise_p when v(ready)=$&half rise=1
meas tran ready_rise_n when v(ready)=$&half rise=2
meas tran ready_fall_p when v(ready)=$&half fall=1
meas tran ready_fall_n when v(ready)=$&half fall=2
if clock_first < 0 or clock_first > 15n or clock_fall_p < ready_rise_p or clock_rise_p < ready_fall_p
  echo "error: the clock sequence after the OUTP pulse is incomplete"
  quit 1
end
if ready_rise_n < 30n or clock_fall_n < ready_rise_n or clock_rise_n < ready_fall_n
  echo "error: the clock sequence after the OUTN pulse is incomplete"
  quit 1
end
let td_p = (clock_rise_p - ready_fall_p) * 1e9
let td_n = (clock_rise_n - ready_fall_n) * 1e9
let clkc_fall_p = (clock_fall_p - ready_rise_p) * 1e9
let clkc_fall_n = (clock_fall_n - ready_rise_n) * 1e9
echo "td_ns = $&td_p"
echo "td_ns = $&td_n"
echo "clkc_fall_ns = $&clkc_fall_p"
echo "clkc_fall_ns = $&clkc_fall_n"
rusage
.endc
.end
