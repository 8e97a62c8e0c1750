* STIMULUS
* -0.98 V converted first, so the array starts the step from a real conversion's end state. The
* step comes as the second track phase starts, and the top plates are read as it ends.
.param test_en=0 test_en_end=1 tc9=0 tc8=0 tc7=0 tc6=0 tc5=0 tc4=0 tc3=0 tc2=0 tc1=0 tc0=0
vinp vinp_src 0 pwl(0 {vcm-0.49} {20n+start_period} {vcm-0.49} {21n+start_period} {vcm+0.49})
vinn vinn_src 0 pwl(0 {vcm+0.49} {20n+start_period} {vcm+0.49} {21n+start_period} {vcm-0.49})
vstart start_src 0 pulse(0 {vdd} 20n 1n 1n {track_time-1n} {start_period})
vrst_n rst_n_src 0 pwl(0 0 30n 0 31n {vdd})
.save v(start) v(vinp_src) v(vinn_src) v(xdut.topp) v(xdut.topn) v(done) v(vdd)

.option klu trtol=1 bypass=1
.csparam stop={30n+start_period+track_time}

.control
tran 1n $&stop 0 2n
let half = v(vdd)[0] / 2
meas tran t_done when v(done)=$&half rise=1
meas tran t_sample when v(start)=$&half fall=2
let sample = v(xdut.topp) - v(xdut.topn)
let source = v(vinp_src) - v(vinn_src)
meas tran held find sample at=$&t_sample
meas tran wanted find source at=$&t_sample
let error_mv = abs(held - wanted) * 1e3
echo "error_mv = $&error_mv"
.endc
