* rfia, flat, with only the diode on the CMFB output
.subckt rfia inp inn outp outn vocm chop chopb vdd vss
X0 x1_dp sp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
X1 x1_dn sn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
X2 x1_dp x1_n7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44
X3 x1_dn x1_n7 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44
X4 cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=11
X5 cmfb x1_cmd vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2
.ends
