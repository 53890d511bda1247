* A res_xhigh_po unit outside any subcircuit
XR1 top mid 0 sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
