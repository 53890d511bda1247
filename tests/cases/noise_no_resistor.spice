* Input chopper alone, with no res_xhigh_po instance
.subckt rfia_chop inp inn chop chopb ap an vss
XS1 inp chop ap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 mult=1
XS2 inn chop an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 mult=1
XS3 inp chopb an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 mult=1
XS4 inn chopb ap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 mult=1
.ends rfia_chop
