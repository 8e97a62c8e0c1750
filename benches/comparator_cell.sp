comparator decision time at 1 mV overdrive, clocked through a kit buffer

* SUPPLIES
vcomp vdd_comparator 0 {vdd}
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

* CLOCK
* 6 ns high covers the slowest decision; 6 ns low resets the latch fully before the timed edge.
vclock clock_source 0 pulse(0 {vdd} 2n 0.1n 0.1n 6n 12n)
xclock clock_source 0 0 vdd_logic vdd_logic clk sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
xdut inp inn clk outp outn vdd_comparator 0 comparator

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
* Ready detector input gates and about 100 um of route to the flip-flops on each output
xreadyp outp 0 0 vdd_logic vdd_logic ready_p sky130_fd_sc_hd__inv_1
xreadyn outn 0 0 vdd_logic vdd_logic ready_n sky130_fd_sc_hd__inv_1
cwire_outp outp 0 15f
cwire_outn outn 0 15f

.control
save v(clk) v(outp) v(outn) v(vdd_comparator)

* BOTH POLARITIES
* The second rising edge is timed, so the decision follows a normal reset phase.
set worst = 0
foreach sign 1 -1
  let value = $sign * 1e-3
  alterparam overdrive = $&value
  reset
  tran 10p 22n
  let half = v(vdd_comparator)[0] / 2
  let clock_rise = -1
  let winner = -1
  let loser_peak = -1
  meas tran clock_rise when v(clk)=$&half rise=2
  if $sign > 0
    meas tran winner when v(outp)=$&half rise=2
    meas tran loser_peak max v(outn) from=0 to=22n
  else
    meas tran winner when v(outn)=$&half rise=2
    meas tran loser_peak max v(outp) from=0 to=22n
  end
  if clock_rise < 0 or winner < clock_rise
    echo "error: the second decision is missing at overdrive sign $sign"
    quit 1
  end
  if loser_peak < 0 or loser_peak > half
    echo "error: the losing output fired at overdrive sign $sign"
    quit 1
  end
  let decision = (winner - clock_rise) * 1e9
  if $sign > 0
    echo "decision_p_ns = $&decision"
  else
    echo "decision_n_ns = $&decision"
  end
  if decision > $worst
    set worst = "$&decision"
  end
  destroy all
end
echo "decision_1mv_ns = $worst"
rusage
.endc
.end
