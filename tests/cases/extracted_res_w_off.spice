* Extracted array with one unit 5 nm wide of its size
.subckt rfia_res ap an sp sn op on vss
XR0 n0 n1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR1 n1 n2 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR2 n2 n3 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR3 n3 n4 vss sky130_fd_pr__res_xhigh_po w=1.415 l=169.2
XR4 n4 n5 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR5 n5 n6 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR6 n6 n7 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR7 n7 n8 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR8 n8 n9 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR9 n9 n10 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR10 n10 n11 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR11 n11 n12 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR12 n12 n13 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR13 n13 n14 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR14 n14 n15 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR15 n15 n16 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR16 n16 n17 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR17 n17 n18 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR18 n18 n19 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR19 n19 n20 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR20 n20 n21 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR21 n21 n22 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR22 n22 n23 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR23 n23 n24 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR24 n24 n25 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR25 n25 n26 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR26 n26 n27 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR27 n27 n28 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR28 n28 n29 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
XR29 n29 n30 vss sky130_fd_pr__res_xhigh_po w=1.41 l=169.2
.ends
