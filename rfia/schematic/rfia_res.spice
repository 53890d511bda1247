* rfia_res gain network
* Written by rfia/schematic/netlist.tcl (make netlist) from rfia/sizes.tcl; do not edit.

.subckt rfia_res ap an sp sn op on vss

* R1p
XR1p1_1 ap r1p1_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR1p1_2 r1p1_1 sp vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR1p2_1 ap r1p2_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR1p2_2 r1p2_1 sp vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4

* R2p
XR2p1 sp r2p1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2p2 r2p1 r2p2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2p3 r2p2 r2p3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2p4 r2p3 r2p4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2p5 r2p4 r2p5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2p6 r2p5 r2p6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2p7 r2p6 r2p7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2p8 r2p7 r2p8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2p9 r2p8 r2p9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2p10 r2p9 op vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4

* R1n
XR1n1_1 an r1n1_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR1n1_2 r1n1_1 sn vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR1n2_1 an r1n2_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR1n2_2 r1n2_1 sn vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4

* R2n
XR2n1 sn r2n1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2n2 r2n1 r2n2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2n3 r2n2 r2n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2n4 r2n3 r2n4 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2n5 r2n4 r2n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2n6 r2n5 r2n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2n7 r2n6 r2n7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2n8 r2n7 r2n8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2n9 r2n8 r2n9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XR2n10 r2n9 on vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4

* Dummies
XRD1 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4
XRD2 vss vss vss sky130_fd_pr__res_xhigh_po w=1.41 l=175.4

.ends rfia_res
