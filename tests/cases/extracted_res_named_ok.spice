* Extracted array as Magic writes it, width in the model name
.subckt rfia_res ap an sp sn op on vss
X0 n0 n1 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X1 n1 n2 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X2 n2 n3 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X3 n3 n4 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X4 n4 n5 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X5 n5 n6 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X6 n6 n7 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X7 n7 n8 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X8 n8 n9 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X9 n9 n10 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X10 n10 n11 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X11 n11 n12 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X12 n12 n13 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X13 n13 n14 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X14 n14 n15 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X15 n15 n16 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X16 n16 n17 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X17 n17 n18 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X18 n18 n19 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X19 n19 n20 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X20 n20 n21 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X21 n21 n22 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X22 n22 n23 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X23 n23 n24 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X24 n24 n25 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X25 n25 n26 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X26 n26 n27 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X27 n27 n28 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X28 n28 n29 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
X29 n29 n30 vss sky130_fd_pr__res_xhigh_po_1p41 l=169.2
.ends
