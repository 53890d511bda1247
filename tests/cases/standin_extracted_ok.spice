* rfia_res, extracted by Magic
.subckt rfia_res ap an sp sn op on vss
X0 ap r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=175.4
X1 r1 sp vss sky130_fd_pr__res_xhigh_po_1p41 l=175.4
Rw0 sp sp__label2xn3 12.5
Cw0 ap vss 1.2e-15
Cw1 sp vss 2.5e-15
.ends rfia_res
