comparator input-referred noise, an estimate from .noise

* SUPPLIES
vcomp vdd_comparator 0 {vdd}
vready vdd_ready 0 {vdd}
vlogic vdd_logic 0 {vdd}
.param input_difference = 0
.param run_start = {vdd}

* INPUTS
* The top plates float during a conversion, so the 50 kOhm feed keeps a time constant of about
* 240 ns and kickback stays on the 4.8 pF as it would in the converter.
vinp source_p 0 {vcm + input_difference / 2}
vinn source_n 0 {vcm - input_difference / 2}
xrp source_p inp 0 sky130_fd_pr__res_high_po w=0.35 l=50
xrn source_n inn 0 sky130_fd_pr__res_high_po w=0.35 l=50
xcp inp plate_p sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=512 m=512
xcn inn plate_n sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=512 m=512
* The noise input is the bottom plate of the P side, where a DAC step would enter.
vplate_p plate_p 0 dc 0 ac 1
vplate_n plate_n 0 dc 0

* SEQUENCER DRIVE
vrun run_source 0 pulse({run_start} {vdd} 1n 0.1n 0.1n 1 2)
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

* NOISE ESTIMATE
* An estimate from .noise, not a transient noise run. With RUN high and no input the latch rests
* at its balanced point with CLKC high, where the input pair carries the full evaluation current.
* The input-referred density there also counts the latch devices, which are off for most of the
* integration, so it errs high. Its mean from 10 to 100 MHz, flat and clear of the 50 kOhm feed,
* is integrated over 1/(2 Tint), the noise bandwidth of an integration window. Tint runs from
* CLKC at VDD/2 to the latch nodes leaving VDD as the latch NMOS turn on, and comes from a
* transient of the same circuit.
.control
* BALANCED OPERATING POINT
op
let half = v(vdd_comparator) / 2
let imbalance = abs(v(xdut.latch_p) - v(xdut.latch_n))
if v(clkc) < 1.8 * half or imbalance > 1e-3
  echo "error: the operating point is not the balanced latch with CLKC high"
  quit 1
end
let pair_vds = (v(xdut.drain_p) - v(xdut.tail)) * 1e3
echo "pair_vds_mv = $&pair_vds"

* INPUT-REFERRED DENSITY
* The operating point that .noise solves for itself fails Newton, gmin stepping and source
* stepping at the balanced latch (ff_hot), where the op above and .ac converge directly, so
* ngspice fell back to a transient. A junction gmin of 1e-10 S for this analysis alone lets it
* converge directly, and moves the density by 0.03%.
option gmin=1e-10
noise v(xdut.latch_p, xdut.latch_n) vplate_p dec 10 1meg 1g
option gmin=1e-12
let band = noise1.inoise_spectrum[10,20]
let density = sqrt(mean(band * band))
let density_nv = density * 1e9
echo "density_nv = $&density_nv"
set density_value = "$&density"

* INTEGRATION TIME
save v(clkc) v(xdut.latch_p) v(xdut.latch_n) v(vdd_comparator)
alterparam run_start = 0
alterparam input_difference = 1m
reset
tran 10p 15n
let half = v(vdd_comparator)[0] / 2
let latch_level = 1.9 * half
let latch_common = (v(xdut.latch_p) + v(xdut.latch_n)) / 2
let clock_rise = -1
let latch_start = -1
meas tran clock_rise when v(clkc)=$&half rise=1
if clock_rise < 0
  echo "error: CLKC never rose"
  quit 1
end
meas tran latch_start when latch_common=$&latch_level fall=1 td=$&clock_rise
if latch_start <= clock_rise
  echo "error: the latch nodes never left VDD"
  quit 1
end
let tint = latch_start - clock_rise
let tint_ns = tint * 1e9
echo "tint_ns = $&tint_ns"

* RESULT
let vn = $density_value / sqrt(2 * tint) * 1e3
echo "vn_mv = $&vn"
rusage
.endc
.end
