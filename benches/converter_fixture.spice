* SUPPLIES AND REFERENCES
* the bench buffers get their own supply so that power counts the converter alone
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}
vrefp_source vrefp_src 0 {vref}
rrefp vrefp_src vrefp 10
vrefn_source vrefn_src 0 0
rrefn vrefn_src vrefn 10

* ANALOG INPUTS
rinp vinp_src vinp 500
rinn vinn_src vinn 500

* DIGITAL INPUTS
xbuf_start start_src 0 0 vdd_bench vdd_bench start sky130_fd_sc_hd__buf_2
xbuf_rst_n rst_n_src 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
* test_en_end is when TEST_EN is dropped, for mode changes during a conversion
vtest_en test_en_src 0 pwl(0 {vdd*test_en} {test_en_end} {vdd*test_en} {test_en_end+1n} 0)
xbuf_test_en test_en_src 0 0 vdd_bench vdd_bench test_en sky130_fd_sc_hd__buf_2
vtc9 tc9_src 0 {vdd*tc9}
vtc8 tc8_src 0 {vdd*tc8}
vtc7 tc7_src 0 {vdd*tc7}
vtc6 tc6_src 0 {vdd*tc6}
vtc5 tc5_src 0 {vdd*tc5}
vtc4 tc4_src 0 {vdd*tc4}
vtc3 tc3_src 0 {vdd*tc3}
vtc2 tc2_src 0 {vdd*tc2}
vtc1 tc1_src 0 {vdd*tc1}
vtc0 tc0_src 0 {vdd*tc0}
xbuf_tc9 tc9_src 0 0 vdd_bench vdd_bench test_code9 sky130_fd_sc_hd__buf_2
xbuf_tc8 tc8_src 0 0 vdd_bench vdd_bench test_code8 sky130_fd_sc_hd__buf_2
xbuf_tc7 tc7_src 0 0 vdd_bench vdd_bench test_code7 sky130_fd_sc_hd__buf_2
xbuf_tc6 tc6_src 0 0 vdd_bench vdd_bench test_code6 sky130_fd_sc_hd__buf_2
xbuf_tc5 tc5_src 0 0 vdd_bench vdd_bench test_code5 sky130_fd_sc_hd__buf_2
xbuf_tc4 tc4_src 0 0 vdd_bench vdd_bench test_code4 sky130_fd_sc_hd__buf_2
xbuf_tc3 tc3_src 0 0 vdd_bench vdd_bench test_code3 sky130_fd_sc_hd__buf_2
xbuf_tc2 tc2_src 0 0 vdd_bench vdd_bench test_code2 sky130_fd_sc_hd__buf_2
xbuf_tc1 tc1_src 0 0 vdd_bench vdd_bench test_code1 sky130_fd_sc_hd__buf_2
xbuf_tc0 tc0_src 0 0 vdd_bench vdd_bench test_code0 sky130_fd_sc_hd__buf_2

* CONVERTER
xdut vinp vinn vrefp vrefn start rst_n test_en
+ test_code9 test_code8 test_code7 test_code6 test_code5 test_code4 test_code3 test_code2 test_code1 test_code0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done test_out vdd 0 bukrin_adc

* OUTPUT LOADS
ccode9 code9 0 10f
ccode8 code8 0 10f
ccode7 code7 0 10f
ccode6 code6 0 10f
ccode5 code5 0 10f
ccode4 code4 0 10f
ccode3 code3 0 10f
ccode2 code2 0 10f
ccode1 code1 0 10f
ccode0 code0 0 10f
cdone done 0 10f
ctest_out test_out 0 10f
