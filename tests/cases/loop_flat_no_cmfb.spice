* rfia, flat, with the CMFB output's label lost
.subckt rfia inp inn outp outn vocm chop chopb vdd vss
X0 x1_dp sp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
X1 x1_dn sn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
X2 x1_dp x1_n7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44
X3 x1_dn x1_n7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44
X4 x1_n7 x1_n7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=11
.ends
