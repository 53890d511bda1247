* standin test cell whose second finger takes the name of another line

.subckt standin_clash d g s vss
XM2 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2
XM2_f2 d g vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=1 mult=1
.ends standin_clash
