* rfia, flat, with RC pieces on the cut nets
.subckt rfia inp inn outp outn vocm chop chopb vdd vss
X0 x1_dp sp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
X1 x1_dp sp__1 tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
X2 x1_dn sn__2 tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
X3 x1_dn sn__1 tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
X4 tail sp_1 tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2
X5 x1_dp cmfb__1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44
X6 x1_dn cmfb__2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44
X7 cmfb__3 cmfb__2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=11
X8 cmfb__3 x1_cmd vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2
X9 outp x1_dp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2
X10 sp x1_r1 vss sky130_fd_pr__res_xhigh_po_1p41 l=175.4
X11 sn__1 x1_r2 vss sky130_fd_pr__res_xhigh_po_1p41 l=175.4
X12 sp__2 outn sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15
X13 sn__2 outp sky130_fd_pr__cap_mim_m3_1 w=10.15 l=10.15
R0 sp sp__1 12.5
R1 sp__1 sp__2 8.0
R2 sn__2 sn__1 11.0
R3 cmfb__1 cmfb__2 3.0
R4 cmfb__2 cmfb__3 2.5
C0 sp__1 vss 1.2f
C1 sn__2 vss 1.1f
C2 cmfb__2 vss 0.8f
.ends
