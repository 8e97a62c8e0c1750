* cdac bit-8 half steps, control edge to 2 mV on the bottom plate
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefp_source vrefp_src 0 {vref}
rrefp vrefp_src vrefp 10
vrefn_source vrefn_src 0 0
rrefn vrefn_src vrefn 10

* CONTROLS
* A8 rises at 2 ns and B8 at 12 ns, each through a logic-sized buffer. The run goes on to
* 50 ns so that a slow half is still measured.
va8 a8_src 0 pulse(0 {vdd} 2n 1n 1n 60n 120n)
vb8 b8_src 0 pulse(0 {vdd} 12n 1n 1n 60n 120n)
xbuf_a a8_src 0 0 vdd vdd a8 sky130_fd_sc_hd__buf_2
xbuf_b b8_src 0 0 vdd vdd b8 sky130_fd_sc_hd__buf_2

* DAC HALF UNDER TEST
xdut top 0 0 0 0 0 0 0 0 a8 0 0 0 0 0 0 0 b8 vrefp vrefn vdd 0 cdac
* switch drain and comparator input on the top plate, estimate
ctop_load top 0 30f
rtop_bias top vcm_node 1g
vcm_source vcm_node 0 {vcm}
.ic v(top)={vcm}

.control
tran 5p 50n
meas tran t_edge_a when v(a8)=0.9 rise=1
meas tran t_settle_a when v(xdut.ba8)=0.002 fall=last from=2n to=11.5n
meas tran t_edge_b when v(b8)=0.9 rise=1
meas tran t_settle_b when v(xdut.bb8)=0.998 rise=last
let fall_ns = (t_settle_a - t_edge_a)*1e9
let rise_ns = (t_settle_b - t_edge_b)*1e9
let settle_ns = max(fall_ns, rise_ns)
echo "fall_ns = $&fall_ns"
echo "rise_ns = $&rise_ns"
echo "settle_ns = $&settle_ns"
.endc
.end
