comparator offset by bisection, self-clocked through the ready detector

* SUPPLIES
vcomp vdd_comparator 0 {vdd}
vready vdd_ready 0 {vdd}
vlogic vdd_logic 0 {vdd}
.param input_difference = 0

* INPUTS
* The top plates float during a conversion, so the 50 kOhm feed keeps a time constant of about
* 240 ns and kickback stays on the 4.8 pF as it would in the converter.
vinp source_p 0 {vcm + input_difference / 2}
vinn source_n 0 {vcm - input_difference / 2}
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

.option klu trtol=1 bypass=1

.control
save v(clkc) v(outp) v(outn) v(vdd_comparator)

* SEARCH STATE
* Shell variables carry the bracket from one transient plot to the next. The bracket sits
* 0.03 mV off centre, so no trial lands on the exact balance of a circuit without mismatch.
set low = -0.03203
set high = 0.03197

* BISECTION
* Ten runs halve the 64 mV bracket to 0.0625 mV. Each run judges the second decision after RUN
* rises, which follows a normal reset and a full TD like any bit of a conversion.
repeat 10
  let middle = ($low + $high) / 2
  set trial = "$&middle"
  alterparam input_difference = $trial
  reset
  tran 0.1n 30n 0 0.5n

  let half = v(vdd_comparator)[0] / 2
  let clock_rise = -1
  let clock_fall = -1
  let peak_p = -1
  let peak_n = -1
  meas tran clock_rise when v(clkc)=$&half rise=2
  meas tran clock_fall when v(clkc)=$&half fall=2
  if clock_rise < 0 or clock_fall <= clock_rise
    echo "error: no decision at input difference $trial"
    quit 1
  end
  meas tran peak_p max v(outp) from=$&clock_rise to=$&clock_fall
  meas tran peak_n max v(outn) from=$&clock_rise to=$&clock_fall
  if peak_p < 0 or peak_n < 0
    echo "error: outputs not measured at input difference $trial"
    quit 1
  end
  let fired_p = peak_p gt half
  let fired_n = peak_n gt half
  if fired_p = fired_n
    echo "error: not exactly one output fired at input difference $trial"
    quit 1
  end
  if fired_p
    set high = $trial
  else
    set low = $trial
  end
  destroy all
end

* BRACKET CHECK
* An end that never moved means every trial fired the same output, so the offset lies outside.
if $low = -0.03203 or $high = 0.03197
  echo "error: offset outside the 64 mV bracket"
  quit 1
end

* RESULT
let offset = ($low + $high) / 2 * 1e3
let magnitude = abs(offset)
let bracket = ($high - $low) * 1e3
echo "offset_signed_mv = $&offset"
echo "offset_bracket_mv = $&bracket"
echo "offset_mv = $&magnitude"
rusage
.endc
.end
