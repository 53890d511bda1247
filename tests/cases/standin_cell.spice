* standin test cell
* Written by hand for tests/standin.tcl

.subckt standin_cell d g s vdd vss

* Three fingers, one single device and a resistor
XM3 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 mult=3
XM1 d g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1
XR1 d vdd vss sky130_fd_pr__res_xhigh_po w=1.41 l=6.71

.ends standin_cell
