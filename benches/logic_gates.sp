Gate-level sar_logic, three conversions and a test-mode decision from driven comparator pulses
.include $ROOT/build/logic/sar_logic.spice

* KLU solves this deck about a third faster than Sparse
.options klu

* SUPPLIES
Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
.csparam supply = {vdd}

* STIMULUS
* Codes 513, 342 and 682, then one test-mode decision that sets TEST_OUT. HOLD
* rises 3 ns after each sample edge and SETTLED 6 ns after that. Each decision is
* a 1.4 ns pulse 2 ns after SETTLED rises. SETTLED falls 0.3 ns after the pulse
* rises and rises again 6 ns after it ends. After the last decision it stays high
* until START rises, as RUN holds it in the converter.
Vrst rst_in 0 PWL(0 0 20n 0 20.1n {vdd})
Vstart start_in 0 PWL(0n {vdd} 60n {vdd} 60.1n 0 250n 0 250.1n {vdd} 310n {vdd} 310.1n 0 500n 0
+ 500.1n {vdd} 560n {vdd} 560.1n 0 750n 0 750.1n {vdd} 810n {vdd} 810.1n 0)
Vhold hold_in 0 PWL(0n 0 63n 0 63.1n {vdd} 250.3n {vdd} 250.4n 0 313n 0 313.1n {vdd}
+ 500.3n {vdd} 500.4n 0 563n 0 563.1n {vdd} 750.3n {vdd} 750.4n 0 813n 0 813.1n {vdd})
Voutp outp_in 0 PWL(0n 0 71n 0 71.1n {vdd} 72.4n {vdd} 72.5n 0 155.6n 0 155.7n {vdd} 157n {vdd}
+ 157.1n 0 330.4n 0 330.5n {vdd} 331.8n {vdd} 331.9n 0 349.2n 0 349.3n {vdd} 350.6n {vdd}
+ 350.7n 0 368n 0 368.1n {vdd} 369.4n {vdd} 369.5n 0 386.8n 0 386.9n {vdd} 388.2n {vdd} 388.3n 0
+ 396.2n 0 396.3n {vdd} 397.6n {vdd} 397.7n 0 571n 0 571.1n {vdd} 572.4n {vdd} 572.5n 0 589.8n 0
+ 589.9n {vdd} 591.2n {vdd} 591.3n 0 608.6n 0 608.7n {vdd} 610n {vdd} 610.1n 0 627.4n 0
+ 627.5n {vdd} 628.8n {vdd} 628.9n 0 646.2n 0 646.3n {vdd} 647.6n {vdd} 647.7n 0 821n 0
+ 821.1n {vdd} 822.4n {vdd} 822.5n 0)
Voutn outn_in 0 PWL(0n 0 80.4n 0 80.5n {vdd} 81.8n {vdd} 81.9n 0 89.8n 0 89.9n {vdd} 91.2n {vdd}
+ 91.3n 0 99.2n 0 99.3n {vdd} 100.6n {vdd} 100.7n 0 108.6n 0 108.7n {vdd} 110n {vdd} 110.1n 0
+ 118n 0 118.1n {vdd} 119.4n {vdd} 119.5n 0 127.4n 0 127.5n {vdd} 128.8n {vdd} 128.9n 0 136.8n 0
+ 136.9n {vdd} 138.2n {vdd} 138.3n 0 146.2n 0 146.3n {vdd} 147.6n {vdd} 147.7n 0 321n 0
+ 321.1n {vdd} 322.4n {vdd} 322.5n 0 339.8n 0 339.9n {vdd} 341.2n {vdd} 341.3n 0 358.6n 0
+ 358.7n {vdd} 360n {vdd} 360.1n 0 377.4n 0 377.5n {vdd} 378.8n {vdd} 378.9n 0 405.6n 0
+ 405.7n {vdd} 407n {vdd} 407.1n 0 580.4n 0 580.5n {vdd} 581.8n {vdd} 581.9n 0 599.2n 0
+ 599.3n {vdd} 600.6n {vdd} 600.7n 0 618n 0 618.1n {vdd} 619.4n {vdd} 619.5n 0 636.8n 0
+ 636.9n {vdd} 638.2n {vdd} 638.3n 0 655.6n 0 655.7n {vdd} 657n {vdd} 657.1n 0)
Vtest_en test_en_in 0 PWL(0 0 700n 0 700.1n {vdd})
Vsettled settled_in 0 PWL(0n 0 69n 0 69.1n {vdd} 71.3n {vdd} 71.4n 0 78.4n 0 78.5n {vdd}
+ 80.7n {vdd} 80.8n 0 87.8n 0 87.9n {vdd} 90.1n {vdd} 90.2n 0 97.2n 0 97.3n {vdd} 99.5n {vdd}
+ 99.6n 0 106.6n 0 106.7n {vdd} 108.9n {vdd} 109n 0 116n 0 116.1n {vdd} 118.3n {vdd} 118.4n 0
+ 125.4n 0 125.5n {vdd} 127.7n {vdd} 127.8n 0 134.8n 0 134.9n {vdd} 137.1n {vdd} 137.2n 0 144.2n 0
+ 144.3n {vdd} 146.5n {vdd} 146.6n 0 153.6n 0 153.7n {vdd} 155.9n {vdd} 156n 0 163n 0 163.1n {vdd}
+ 250.3n {vdd} 250.4n 0 319n 0 319.1n {vdd} 321.3n {vdd} 321.4n 0 328.4n 0 328.5n {vdd}
+ 330.7n {vdd} 330.8n 0 337.8n 0 337.9n {vdd} 340.1n {vdd} 340.2n 0 347.2n 0 347.3n {vdd}
+ 349.5n {vdd} 349.6n 0 356.6n 0 356.7n {vdd} 358.9n {vdd} 359n 0 366n 0 366.1n {vdd} 368.3n {vdd}
+ 368.4n 0 375.4n 0 375.5n {vdd} 377.7n {vdd} 377.8n 0 384.8n 0 384.9n {vdd} 387.1n {vdd} 387.2n 0
+ 394.2n 0 394.3n {vdd} 396.5n {vdd} 396.6n 0 403.6n 0 403.7n {vdd} 405.9n {vdd} 406n 0 413n 0
+ 413.1n {vdd} 500.3n {vdd} 500.4n 0 569n 0 569.1n {vdd} 571.3n {vdd} 571.4n 0 578.4n 0
+ 578.5n {vdd} 580.7n {vdd} 580.8n 0 587.8n 0 587.9n {vdd} 590.1n {vdd} 590.2n 0 597.2n 0
+ 597.3n {vdd} 599.5n {vdd} 599.6n 0 606.6n 0 606.7n {vdd} 608.9n {vdd} 609n 0 616n 0 616.1n {vdd}
+ 618.3n {vdd} 618.4n 0 625.4n 0 625.5n {vdd} 627.7n {vdd} 627.8n 0 634.8n 0 634.9n {vdd}
+ 637.1n {vdd} 637.2n 0 644.2n 0 644.3n {vdd} 646.5n {vdd} 646.6n 0 653.6n 0 653.7n {vdd}
+ 655.9n {vdd} 656n 0 663n 0 663.1n {vdd} 750.3n {vdd} 750.4n 0 819n 0 819.1n {vdd} 821.3n {vdd}
+ 821.4n 0 828.4n 0 828.5n {vdd})

* FINE STEP
* ngspice stops at every corner of a source, so these idle pulses hold the step to
* 50 ps for 10 ns from each last SETTLED edge, where the result strobes rise.
* Elsewhere the step may grow to 0.5 ns, which once left result bits unloaded at
* ff_hot when it fell on a strobe.
Vfine1 fine1 0 PULSE(0 1 162n 50p 50p 50p 200p 50)
Vfine2 fine2 0 PULSE(0 1 412n 50p 50p 50p 200p 50)
Vfine3 fine3 0 PULSE(0 1 662n 50p 50p 50p 200p 50)
Vfine4 fine4 0 PULSE(0 1 827n 50p 50p 50p 200p 50)
Rfine1 fine1 0 1meg
Rfine2 fine2 0 1meg
Rfine3 fine3 0 1meg
Rfine4 fine4 0 1meg

* DRIVERS
Xbstart start_in 0 0 vdd vdd start sky130_fd_sc_hd__buf_2
Xbrst rst_in 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_2
Xbholdp hold_in 0 0 vdd vdd hold_p sky130_fd_sc_hd__buf_2
Xbholdn hold_in 0 0 vdd vdd hold_n sky130_fd_sc_hd__buf_2
Xboutp outp_in 0 0 vdd vdd outp sky130_fd_sc_hd__buf_2
Xboutn outn_in 0 0 vdd vdd outn sky130_fd_sc_hd__buf_2
Xbsettled settled_in 0 0 vdd vdd settled sky130_fd_sc_hd__buf_2
Xbtest_en test_en_in 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_2

* DEVICE UNDER TEST
Xdut start rst_n test_en 0 0 0 0 0 0 0 0 0 0 outp outn settled hold_p hold_n run
+ fire dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 code9 code8 code7
+ code6 code5 code4 code3 code2 code1 code0 done test_out vdd_logic 0 sar_logic

* LOADS
* Each output carries 10 fF, an estimate of its wire and the next stage
Crun run 0 10f
Cfire fire 0 10f
Cdp8 dp8 0 10f
Cdp7 dp7 0 10f
Cdp6 dp6 0 10f
Cdp5 dp5 0 10f
Cdp4 dp4 0 10f
Cdp3 dp3 0 10f
Cdp2 dp2 0 10f
Cdp1 dp1 0 10f
Cdp0 dp0 0 10f
Cdn8 dn8 0 10f
Cdn7 dn7 0 10f
Cdn6 dn6 0 10f
Cdn5 dn5 0 10f
Cdn4 dn4 0 10f
Cdn3 dn3 0 10f
Cdn2 dn2 0 10f
Cdn1 dn1 0 10f
Cdn0 dn0 0 10f
Ccode9 code9 0 10f
Ccode8 code8 0 10f
Ccode7 code7 0 10f
Ccode6 code6 0 10f
Ccode5 code5 0 10f
Ccode4 code4 0 10f
Ccode3 code3 0 10f
Ccode2 code2 0 10f
Ccode1 code1 0 10f
Ccode0 code0 0 10f
Cdone done 0 10f
Ctest_out test_out 0 10f

.control
save v(done) v(test_out) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.code_strobe) v(xdut.test_strobe) i(vlogic)
tran 50p 860n 0 0.5n
let half = supply / 2
let low = 0.1 * supply
let high = 0.9 * supply
let code_errors = 0
let strobe_peak = supply
let strobe_edge = 0

* RESULTS
* Each result is read where DONE rises, as a register clocked by DONE would take it.
let expected = vector(4)
let expected[0] = 513
let expected[1] = 342
let expected[2] = 682
let expected[3] = 1
let conversion = 0
while conversion lt 4
  let window_start = conversion * 250n + 150n
  let window_end = conversion * 250n + 250n
  if conversion = 3
    let window_start = 800n
    let window_end = 860n
  end
  let wanted = expected[conversion]
  meas tran done_peak max v(done) from=$&window_start to=$&window_end
  if done_peak lt half
    echo "conversion $&conversion: no DONE, expected $&wanted"
    let code_errors = code_errors + 1
  else
    meas tran done_rise when v(done)=$&half rise=1 from=$&window_start
    let code = 0
    if conversion = 3
      meas tran level find v(test_out) at=$&done_rise
      let code = level gt half
    else
      let bit = 9
      while bit ge 0
        meas tran level find v(code$&bit) at=$&done_rise
        if level gt half
          let code = code + 2 ^ bit
        end
        let bit = bit - 1
      end
    end
    echo "conversion $&conversion: result $&code at DONE rising, expected $&wanted"
    if code ne wanted
      let code_errors = code_errors + 1
    end
  end
  let conversion = conversion + 1
end

* STROBES
* The least peak and the slowest 10-90% edge of the CODE strobe over the three
* conversions, and of the TEST_OUT strobe in the test-mode one.
let conversion = 0
while conversion lt 3
  let window_start = conversion * 250n + 150n
  let window_end = conversion * 250n + 250n
  meas tran peak max v(xdut.code_strobe) from=$&window_start to=$&window_end
  if peak lt strobe_peak
    let strobe_peak = peak
  end
  if peak gt high
    meas tran edge trig v(xdut.code_strobe) val=$&low rise=1 td=$&window_start targ v(xdut.code_strobe) val=$&high rise=1 td=$&window_start
    if edge gt strobe_edge
      let strobe_edge = edge
    end
  end
  let conversion = conversion + 1
end
meas tran test_strobe_peak max v(xdut.test_strobe) from=800n to=860n
let strobe_peak_share = strobe_peak / supply
let test_strobe_peak_share = test_strobe_peak / supply
echo "strobe_peak_share = $&strobe_peak_share"
echo "test_strobe_peak_share = $&test_strobe_peak_share"
if strobe_peak gt high
  let strobe_edge_ns = strobe_edge * 1e9
  echo "strobe_edge_ns = $&strobe_edge_ns"
else
  echo "the CODE strobe stays below 90% of VDD, so it has no edge time"
end
if test_strobe_peak gt high
  meas tran test_edge trig v(xdut.test_strobe) val=$&low rise=1 td=800n targ v(xdut.test_strobe) val=$&high rise=1 td=800n
  let test_strobe_edge_ns = test_edge * 1e9
  echo "test_strobe_edge_ns = $&test_strobe_edge_ns"
else
  echo "the TEST_OUT strobe stays below 90% of VDD, so it has no edge time"
end

meas tran supply_current avg i(vlogic) from=250n to=750n
let power_uw = -supply_current * supply * 1e6
echo "logic_power_uw = $&power_uw"
echo "code_errors = $&code_errors"
rusage all
.endc
.end
