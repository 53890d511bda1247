* resistor with a parameter the copy cannot carry
.subckt bias_core vres vss
XRB vres vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=33.98 mult=2
.ends bias_core
