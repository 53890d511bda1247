* Extracted array with a unit that lacks its length
.subckt rfia_res ap an sp sn op on vss
XR0 ap n1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=
.ends
