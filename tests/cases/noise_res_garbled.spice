* Divider with a length in a form that the reader does not take
.subckt divider top mid vss
XR1 top mid vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4u
XR2 mid vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=95.29
.ends divider
