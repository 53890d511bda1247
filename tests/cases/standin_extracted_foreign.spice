* rfia_res, written by hand
.subckt rfia_res ap an sp sn op on vss
X0 ap r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=175.4
X1 r1 sp vss sky130_fd_pr__res_xhigh_po_1p41 l=175.4
.ends rfia_res
