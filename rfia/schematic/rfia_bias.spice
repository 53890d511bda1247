* rfia bias
* Written by rfia/schematic/netlist.tcl (make netlist) from rfia/sizes.tcl and rfia/schematic/templates/rfia_bias.spice; do not edit.

.subckt rfia_bias vbp vbn vres vdd vss

* PMOS mirror over the NMOS diode
XP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 m=1 mult=1
XN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=2 mult=2

* PMOS diode over the wide NMOS with R in its source
XP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 m=1 mult=1
XN2 vbp vbn vres vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=8 mult=8
XRB vres vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=33.98

* Start-up: the pull-up holds su high while vbn is low, and su pulls vbp down
XRS_1 vdd xrs_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=95.29
XRS_2 xrs_1 xrs_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=95.29
XRS_3 xrs_2 xrs_3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=95.29
XRS_4 xrs_3 su vss sky130_fd_pr__res_xhigh_po w=0.35 l=95.29
XN3 su vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=4 mult=4
XN4 vbp su vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1

.ends rfia_bias
