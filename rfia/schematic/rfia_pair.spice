* rfia input pair
* Written by rfia/schematic/netlist.tcl (make netlist) from rfia/sizes.tcl; do not edit.

.subckt rfia_pair gp gn dp dn tail vss

* side A
XA1 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA2 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA3 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA4 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA5 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA6 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA7 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA8 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA9 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA10 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA11 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA12 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA13 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA14 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA15 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XA16 dp gp tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2

* side B
XB1 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB2 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB3 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB4 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB5 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB6 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB7 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB8 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB9 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB10 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB11 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB12 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB13 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB14 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB15 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XB16 dn gn tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2

* dummies at the row ends
XD1 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD2 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD3 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD4 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD5 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD6 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD7 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD8 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD9 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD10 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD11 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD12 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD13 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD14 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD15 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2
XD16 tail tail tail tail sky130_fd_pr__pfet_01v8 w=12.5 l=1 m=2 mult=2

.ends rfia_pair
