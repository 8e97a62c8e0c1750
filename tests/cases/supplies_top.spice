.subckt small A B OUT VDD VSS
* a block on two lines
xfirst A B MID
+ VDD VSS stage
xsecond MID OUT VDD VSS stage
cload OUT VSS 5f
.ends small
