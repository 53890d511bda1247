* Divider with a unit that has no width
.subckt divider top mid vss
XR1 top mid vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2 mid vss vss sky130_fd_pr__res_xhigh_po l=95.29
.ends divider
