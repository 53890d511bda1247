* no resistor
.subckt bias_core vres vss
XN2 vbp vbn vres vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 mult=8
.ends bias_core
