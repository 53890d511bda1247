* standin test cell with a MOS line, which the writer does not read

.subckt standin_unreadable d g s vss
XM3 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=3 mult=3
M1 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5
.ends standin_unreadable
