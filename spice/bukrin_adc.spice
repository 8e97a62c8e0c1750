.include sample_switch_well.spice

.subckt bukrin_adc VINP VINN VREFP VREFN START RST_N TEST_EN
+ TEST_CODE9 TEST_CODE8 TEST_CODE7 TEST_CODE6 TEST_CODE5 TEST_CODE4 TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE TEST_OUT VDD VSS

* SAMPLING
xswitch_p VINP TOPP START HOLD_P VDD VSS sample_switch_well
xswitch_n VINN TOPN START HOLD_N VDD VSS sample_switch_well

* DAC
* A halves take the side's own decision, B halves the other side's
xdac_p TOPP DP0 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8
+ VREFP VREFN VDD VSS cdac
xdac_n TOPN DN0 DN1 DN2 DN3 DN4 DN5 DN6 DN7 DN8 DP1 DP2 DP3 DP4 DP5 DP6 DP7 DP8
+ VREFP VREFN VDD VSS cdac

* COMPARATOR AND READY LOOP
xcomparator TOPP TOPN CLKC OUTP OUTN VDD VSS comparator
xready OUTP OUTN RUN FIRE READY CLKC SETTLED VDD VSS ready_detector

* LOGIC
xlogic START RST_N TEST_EN
+ TEST_CODE9 TEST_CODE8 TEST_CODE7 TEST_CODE6 TEST_CODE5 TEST_CODE4 TEST_CODE3 TEST_CODE2 TEST_CODE1 TEST_CODE0
+ OUTP OUTN SETTLED HOLD_P HOLD_N RUN FIRE
+ DP8 DP7 DP6 DP5 DP4 DP3 DP2 DP1 DP0
+ DN8 DN7 DN6 DN5 DN4 DN3 DN2 DN1 DN0
+ CODE9 CODE8 CODE7 CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE TEST_OUT VDD VSS sar_logic

* WIRE LOADS
* estimates for the routes between blocks, the array's own wiring is in cdac
ctopp TOPP VSS 10f
ctopn TOPN VSS 10f
coutp OUTP VSS 8f
coutn OUTN VSS 8f
cclkc CLKC VSS 6f
cready READY VSS 4f
csettled SETTLED VSS 6f
crun RUN VSS 4f
cfire FIRE VSS 4f
cstart START VSS 12f
chold_p HOLD_P VSS 6f
chold_n HOLD_N VSS 6f
cdp8 DP8 VSS 12f
cdp7 DP7 VSS 12f
cdp6 DP6 VSS 12f
cdp5 DP5 VSS 12f
cdp4 DP4 VSS 12f
cdp3 DP3 VSS 12f
cdp2 DP2 VSS 12f
cdp1 DP1 VSS 12f
cdp0 DP0 VSS 12f
cdn8 DN8 VSS 12f
cdn7 DN7 VSS 12f
cdn6 DN6 VSS 12f
cdn5 DN5 VSS 12f
cdn4 DN4 VSS 12f
cdn3 DN3 VSS 12f
cdn2 DN2 VSS 12f
cdn1 DN1 VSS 12f
cdn0 DN0 VSS 12f
.ends bukrin_adc
