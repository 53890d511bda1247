* rfia input chopper
* Written by rfia/schematic/netlist.tcl (make netlist) from rfia/sizes.tcl and rfia/schematic/templates/rfia_chop.spice; do not edit.

.subckt rfia_chop inp inn chop chopb ap an vss

* chop high: straight through
XS1 inp chop ap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 mult=1
XS2 inn chop an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 mult=1

* chopb high: crossed
XS3 inp chopb an vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 mult=1
XS4 inn chopb ap vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=1 mult=1

.ends rfia_chop
