* sequence_b at tt
.include /header.spice
.include /netlist.spice
.include $ROOT/spice/bukrin_adc.spice
.include $ROOT/build/logic/sar_logic.spice
.include $ROOT/benches/converter_fixture.spice
.param test_en=0 test_en_end=1 tc0=0 tc1=0 tc2=0 tc3=0 tc4=0 tc5=0 tc6=0 tc7=0 tc8=0 tc9=0
vinp vinp_src 0 pwl(0.000000e+00 1.350000000 2.700000e-07 1.350000000 2.710000e-07 0.450000000 5.200000e-07 0.450000000 5.210000e-07 1.350000000 7.700000e-07 1.350000000 7.710000e-07 0.450000000 1.020000e-06 0.450000000 1.021000e-06 1.350000000 1.270000e-06 1.350000000 1.271000e-06 0.450000000 1.520000e-06 0.450000000 1.521000e-06 1.350000000 1.770000e-06 1.350000000 1.771000e-06 0.450000000 2.020000e-06 0.450000000 2.021000e-06 1.350000000 2.270000e-06 1.350000000 2.271000e-06 0.450000000 2.520000e-06 0.450000000 2.521000e-06 1.350000000 2.770000e-06 1.350000000 2.771000e-06 0.450000000 3.020000e-06 0.450000000 3.021000e-06 1.350000000 3.270000e-06 1.350000000 3.271000e-06 0.450000000 3.520000e-06 0.450000000 3.521000e-06 1.350000000 3.770000e-06 1.350000000 3.771000e-06 0.450000000 4.020000e-06 0.450000000 4.021000e-06 1.350000000)
vinn vinn_src 0 pwl(0.000000e+00 0.450000000 2.700000e-07 0.450000000 2.710000e-07 1.350000000 5.200000e-07 1.350000000 5.210000e-07 0.450000000 7.700000e-07 0.450000000 7.710000e-07 1.350000000 1.020000e-06 1.350000000 1.021000e-06 0.450000000 1.270000e-06 0.450000000 1.271000e-06 1.350000000 1.520000e-06 1.350000000 1.521000e-06 0.450000000 1.770000e-06 0.450000000 1.771000e-06 1.350000000 2.020000e-06 1.350000000 2.021000e-06 0.450000000 2.270000e-06 0.450000000 2.271000e-06 1.350000000 2.520000e-06 1.350000000 2.521000e-06 0.450000000 2.770000e-06 0.450000000 2.771000e-06 1.350000000 3.020000e-06 1.350000000 3.021000e-06 0.450000000 3.270000e-06 0.450000000 3.271000e-06 1.350000000 3.520000e-06 1.350000000 3.521000e-06 0.450000000 3.770000e-06 0.450000000 3.771000e-06 1.350000000 4.020000e-06 1.350000000 4.021000e-06 0.450000000)
vstart start_src 0 pulse(0 {vdd} 2e-08 1e-09 1e-09 5.9e-08 2.5e-07)
vrst_n rst_n_src 0 pwl(0 0 30n 0 31n {vdd})
.save v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn) v(xdut.clkc) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.topp) v(xdut.topn) i(vdd) i(vrefp_source)
.option klu trtol=1 bypass=1
.control
set wr_singlescale
set wr_vecnames
tran 1e-09 4.27e-06 0 2e-09
wrdata sequence_b.txt v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn) v(xdut.clkc) v(done) v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(xdut.topp) v(xdut.topn) i(vdd) i(vrefp_source)
.endc
.end
* search03 at tt
.include /header.spice
.include /netlist.spice
.include $ROOT/spice/bukrin_adc.spice
.include $ROOT/build/logic/sar_logic.spice
.include $ROOT/benches/converter_fixture.spice
.param test_en=0 test_en_end=1 tc0=0 tc1=0 tc2=0 tc3=0 tc4=0 tc5=0 tc6=0 tc7=0 tc8=0 tc9=0
vinp vinp_src 0 pwl(0.000000e+00 0.898450000)
vinn vinn_src 0 pwl(0.000000e+00 0.901550000)
vstart start_src 0 pulse(0 {vdd} 2e-08 1e-09 1e-09 5.9e-08 2.5e-07)
vrst_n rst_n_src 0 pwl(0 0 30n 0 31n {vdd})
.save v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn)
.option klu trtol=1 bypass=1
.control
set wr_singlescale
set wr_vecnames
tran 1e-09 1.1e-07 0 2e-09
wrdata search03.txt v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn)
.endc
.end
* normal512_low at tt
.include /header.spice
.include /netlist.spice
.include $ROOT/spice/bukrin_adc.spice
.include $ROOT/build/logic/sar_logic.spice
.include $ROOT/benches/converter_fixture.spice
.param test_en=1 test_en_end=1 tc0=0 tc1=0 tc2=0 tc3=0 tc4=0 tc5=0 tc6=0 tc7=0 tc8=1 tc9=1
vinp vinp_src 0 pwl(0.000000e+00 0.900550000)
vinn vinn_src 0 pwl(0.000000e+00 0.899450000)
vstart start_src 0 pulse(0 {vdd} 2e-08 1e-09 1e-09 5.9e-08 2.5e-07)
vrst_n rst_n_src 0 pwl(0 0 30n 0 31n {vdd})
.save v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn) v(xdut.clkc) v(done)
.option klu trtol=1 bypass=1
.control
set wr_singlescale
set wr_vecnames
tran 1e-09 1.2e-07 0 2e-09
wrdata n.txt v(start) v(xdut.ready) v(xdut.outp) v(xdut.outn) v(xdut.clkc) v(done)
.endc
.end
