* rfia with two definitions of rfia_pair, the two-unit pair first
.subckt rfia_pair gp gn dp dn tail vss
XA1 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
XA2 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
XB1 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
XB2 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
.ends rfia_pair
.subckt rfia_pair gp gn dp dn tail vss
XA1 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
XB1 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
.ends rfia_pair
.subckt rfia inp inn outp outn vocm chop chopb vdd vss
XPAIR sp sn dp dn tail vss rfia_pair
XL1P dp cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44
XL1N dn cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44
.ends rfia
