* transfer at 15 DC levels, each half an LSB off a code transition
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/bukrin_adc.spice
.include $ROOT/build/logic/sar_logic.spice
.include $ROOT/benches/converter_fixture.spice

* STIMULUS
* 0.125 V is exactly 64 LSB, so the half-LSB offset keeps every level off a transition
.param test_en=0 tc9=0 tc8=0 tc7=0 tc6=0 tc5=0 tc4=0 tc3=0 tc2=0 tc1=0 tc0=0
.param lsb={2*vref/1024} first={-0.875+0.5*lsb} step=0.125
vinp vinp_src 0 pwl(0 {vcm+first/2}
+ 250n {vcm+first/2} 251n {vcm+(first+1*step)/2}
+ 500n {vcm+(first+1*step)/2} 501n {vcm+(first+2*step)/2}
+ 750n {vcm+(first+2*step)/2} 751n {vcm+(first+3*step)/2}
+ 1000n {vcm+(first+3*step)/2} 1001n {vcm+(first+4*step)/2}
+ 1250n {vcm+(first+4*step)/2} 1251n {vcm+(first+5*step)/2}
+ 1500n {vcm+(first+5*step)/2} 1501n {vcm+(first+6*step)/2}
+ 1750n {vcm+(first+6*step)/2} 1751n {vcm+(first+7*step)/2}
+ 2000n {vcm+(first+7*step)/2} 2001n {vcm+(first+8*step)/2}
+ 2250n {vcm+(first+8*step)/2} 2251n {vcm+(first+9*step)/2}
+ 2500n {vcm+(first+9*step)/2} 2501n {vcm+(first+10*step)/2}
+ 2750n {vcm+(first+10*step)/2} 2751n {vcm+(first+11*step)/2}
+ 3000n {vcm+(first+11*step)/2} 3001n {vcm+(first+12*step)/2}
+ 3250n {vcm+(first+12*step)/2} 3251n {vcm+(first+13*step)/2}
+ 3500n {vcm+(first+13*step)/2} 3501n {vcm+(first+14*step)/2})
vinn vinn_src 0 pwl(0 {vcm-first/2}
+ 250n {vcm-first/2} 251n {vcm-(first+1*step)/2}
+ 500n {vcm-(first+1*step)/2} 501n {vcm-(first+2*step)/2}
+ 750n {vcm-(first+2*step)/2} 751n {vcm-(first+3*step)/2}
+ 1000n {vcm-(first+3*step)/2} 1001n {vcm-(first+4*step)/2}
+ 1250n {vcm-(first+4*step)/2} 1251n {vcm-(first+5*step)/2}
+ 1500n {vcm-(first+5*step)/2} 1501n {vcm-(first+6*step)/2}
+ 1750n {vcm-(first+6*step)/2} 1751n {vcm-(first+7*step)/2}
+ 2000n {vcm-(first+7*step)/2} 2001n {vcm-(first+8*step)/2}
+ 2250n {vcm-(first+8*step)/2} 2251n {vcm-(first+9*step)/2}
+ 2500n {vcm-(first+9*step)/2} 2501n {vcm-(first+10*step)/2}
+ 2750n {vcm-(first+10*step)/2} 2751n {vcm-(first+11*step)/2}
+ 3000n {vcm-(first+11*step)/2} 3001n {vcm-(first+12*step)/2}
+ 3250n {vcm-(first+12*step)/2} 3251n {vcm-(first+13*step)/2}
+ 3500n {vcm-(first+13*step)/2} 3501n {vcm-(first+14*step)/2})
vstart start_src 0 pulse({vdd} 0 60n 1n 1n 188n 250n)
vrst_n rst_n_src 0 pwl(0 0 30n 0 31n {vdd})
.save v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn) v(xdut.clkc) v(done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)

.option klu trtol=1 bypass=1

.control
set wr_singlescale
set wr_vecnames
tran 1n 3750n 0 2n
wrdata transfer.txt v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn) v(xdut.clkc) v(done)
+ v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
.endc
.end
