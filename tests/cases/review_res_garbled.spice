* garbled resistor width
.subckt bias_core vres vss
XRB vres vss vss sky130_fd_pr__res_xhigh_po w=1.4l l=33.98
.ends bias_core
