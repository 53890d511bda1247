* standin test cell without its .ends

.subckt standin_no_ends d g s vss
XM2 d g s vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2
