comparator and ready detector timing with their real loads

* SUPPLIES
vcomp vdd_comparator 0 {vdd}
vready vdd_ready 0 {vdd}
vlogic vdd_logic 0 {vdd}
.param overdrive = 1m

* INPUTS
* The top plates float during a conversion, so the 50 kOhm feed keeps a time constant of about
* 240 ns and kickback stays on the 4.8 pF as it would in the converter.
vinp source_p 0 {vcm + overdrive / 2}
vinn source_n 0 {vcm - overdrive / 2}
xrp source_p inp 0 sky130_fd_pr__res_high_po w=0.35 l=50
xrn source_n inn 0 sky130_fd_pr__res_high_po w=0.35 l=50
xcp inp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=512 m=512
xcn inn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=512 m=512

* SEQUENCER DRIVE
vrun run_source 0 pulse(0 {vdd} 1n 0.1n 0.1n 1 2)
xrun run_source 0 0 vdd_logic vdd_logic run sky130_fd_sc_hd__buf_2
xfire vdd_logic 0 0 vdd_logic vdd_logic fire sky130_fd_sc_hd__buf_2

* DEVICES UNDER TEST
xdut inp inn clkc outp outn vdd_comparator 0 comparator
xready outp outn run fire ready clkc settled vdd_ready 0 ready_detector

* LOADS
* Flip-flops held in reset, so only their clock pins load OUTP and OUTN.
xfp0 outp 0 0 0 0 vdd_logic vdd_logic qp0 sky130_fd_sc_hd__dfrtp_1
xfp1 outp 0 0 0 0 vdd_logic vdd_logic qp1 sky130_fd_sc_hd__dfrtp_1
xfp2 outp 0 0 0 0 vdd_logic vdd_logic qp2 sky130_fd_sc_hd__dfrtp_1
xfp3 outp 0 0 0 0 vdd_logic vdd_logic qp3 sky130_fd_sc_hd__dfrtp_1
xfp4 outp 0 0 0 0 vdd_logic vdd_logic qp4 sky130_fd_sc_hd__dfrtp_1
xfp5 outp 0 0 0 0 vdd_logic vdd_logic qp5 sky130_fd_sc_hd__dfrtp_1
xfp6 outp 0 0 0 0 vdd_logic vdd_logic qp6 sky130_fd_sc_hd__dfrtp_1
xfp7 outp 0 0 0 0 vdd_logic vdd_logic qp7 sky130_fd_sc_hd__dfrtp_1
xfp8 outp 0 0 0 0 vdd_logic vdd_logic qp8 sky130_fd_sc_hd__dfrtp_1
xfp9 outp 0 0 0 0 vdd_logic vdd_logic qp9 sky130_fd_sc_hd__dfrtp_1
xfn0 outn 0 0 0 0 vdd_logic vdd_logic qn0 sky130_fd_sc_hd__dfrtp_1
xfn1 outn 0 0 0 0 vdd_logic vdd_logic qn1 sky130_fd_sc_hd__dfrtp_1
xfn2 outn 0 0 0 0 vdd_logic vdd_logic qn2 sky130_fd_sc_hd__dfrtp_1
xfn3 outn 0 0 0 0 vdd_logic vdd_logic qn3 sky130_fd_sc_hd__dfrtp_1
xfn4 outn 0 0 0 0 vdd_logic vdd_logic qn4 sky130_fd_sc_hd__dfrtp_1
xfn5 outn 0 0 0 0 vdd_logic vdd_logic qn5 sky130_fd_sc_hd__dfrtp_1
xfn6 outn 0 0 0 0 vdd_logic vdd_logic qn6 sky130_fd_sc_hd__dfrtp_1
xfn7 outn 0 0 0 0 vdd_logic vdd_logic qn7 sky130_fd_sc_hd__dfrtp_1
xfn8 outn 0 0 0 0 vdd_logic vdd_logic qn8 sky130_fd_sc_hd__dfrtp_1
xfn9 outn 0 0 0 0 vdd_logic vdd_logic qn9 sky130_fd_sc_hd__dfrtp_1
xreadyload0 ready 0 0 vdd_logic vdd_logic ready_load0 sky130_fd_sc_hd__inv_1
xreadyload1 ready 0 0 vdd_logic vdd_logic ready_load1 sky130_fd_sc_hd__inv_1
xsettledload0 settled 0 0 vdd_logic vdd_logic settled_load0 sky130_fd_sc_hd__inv_1
xsettledload1 settled 0 0 vdd_logic vdd_logic settled_load1 sky130_fd_sc_hd__inv_1
* Estimated wire loads, about 100 um of route to the flip-flops on each output and short runs elsewhere
cwire_outp outp 0 15f
cwire_outn outn 0 15f
cwire_ready ready 0 5f
cwire_settled settled 0 5f
cwire_clkc clkc 0 5f

.control
save v(clkc) v(outp) v(outn) v(ready) v(settled) i(vcomp) i(vready) v(vdd_comparator)

* SMALL OVERDRIVE
* The second decision after RUN rises is timed, so it follows a normal reset and a full TD.
alterparam overdrive = 1m
reset
tran 10p 40n
let half = v(vdd_comparator)[0] / 2
let clock_rise = -1
let clock_next = -1
let winner = -1
let ready_rise = -1
let clock_fall = -1
let ready_fall = -1
let loser_peak = -1
meas tran clock_rise when v(clkc)=$&half rise=2
meas tran clock_next when v(clkc)=$&half rise=3
meas tran winner when v(outp)=$&half rise=2
meas tran ready_rise when v(ready)=$&half rise=2
meas tran clock_fall when v(clkc)=$&half fall=2
meas tran ready_fall when v(ready)=$&half fall=2
meas tran loser_peak max v(outn) from=0 to=40n
if clock_rise < 0 or winner < clock_rise or ready_rise < winner
  echo "error: the second decision at 1 mV is missing"
  quit 1
end
let settled_fall = -1
meas tran settled_fall when v(settled)=$&half fall=1 td=$&winner
if settled_fall < winner or settled_fall > clock_next
  echo "error: SETTLED does not fall between the second decision and the next CLKC"
  quit 1
end
if clock_fall < ready_rise or ready_fall < clock_fall or clock_next < ready_fall
  echo "error: the clock sequence around the second decision is incomplete"
  quit 1
end
if loser_peak < 0 or loser_peak > half
  echo "error: OUTN fired on a positive overdrive"
  quit 1
end
meas tran comparator_current avg i(vcomp) from=$&clock_rise to=$&clock_next
meas tran ready_current avg i(vready) from=$&clock_rise to=$&clock_next
let decision_1mv = (winner - clock_rise) * 1e9
let clkc_fall = (clock_fall - ready_rise) * 1e9
let td = (clock_next - ready_fall) * 1e9
let settled_delay = (settled_fall - winner) * 1e9
let period = clock_next - clock_rise
let comparator_energy = -comparator_current * 2 * half * period * 1e15
let ready_energy = -ready_current * 2 * half * period * 1e15
echo "decision_1mv_ns = $&decision_1mv"
echo "td_ns = $&td"
echo "clkc_fall_ns = $&clkc_fall"
echo "settled_fall_ns = $&settled_delay"
echo "comparator_energy_fj = $&comparator_energy"
echo "ready_energy_fj = $&ready_energy"

* LARGE OVERDRIVE
alterparam overdrive = -100m
reset
tran 10p 40n
let half = v(vdd_comparator)[0] / 2
let clock_rise_large = -1
let winner_large = -1
let loser_large = -1
meas tran clock_rise_large when v(clkc)=$&half rise=2
meas tran winner_large when v(outn)=$&half rise=2
meas tran loser_large max v(outp) from=0 to=40n
if clock_rise_large < 0 or winner_large < clock_rise_large
  echo "error: the second decision at 100 mV is missing"
  quit 1
end
if loser_large < 0 or loser_large > half
  echo "error: OUTP fired on a negative overdrive"
  quit 1
end
let decision_100mv = (winner_large - clock_rise_large) * 1e9
echo "decision_100mv_ns = $&decision_100mv"
rusage
.endc
.end
