* SAMPLING SWITCH WITH ITS BOOSTED WELL
* MX, MSW and MCHG share one n-well on BST. Magic extracts that well as a plain area capacitance
* and leaves out its junction with the substrate, so the junction is added here beside the cell.
* The combined kit library names the n-well junction diode_pd2nw (the figures of the ngspice
* library's ps2nw). Area (um2) and perimeter (um) are those of the merged well that the kit's
* generators draw for the three pfets in layout/sample_switch.tcl, measured on its GDS. The area
* term repeats Magic's own (about 1 fF), which we keep as margin.
.subckt sample_switch_well VIN TOP TRACK HOLD VDD VSS
xswitch VIN TOP TRACK HOLD BST VDD VSS sample_switch
xwell VSS BST sky130_fd_pr__model__parasitic__diode_pd2nw area=16.16 perim=18.22
.ends sample_switch_well
