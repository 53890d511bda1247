* rfia amplifier, all but the input pair
* Written by rfia/schematic/netlist.tcl (make netlist) from rfia/sizes.tcl and rfia/schematic/templates/rfia_ota.spice; do not edit.

.subckt rfia_ota sp sn dp dn tail outp outn cmfb vocm vbp vbn vdd vss

* Tail
XT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 m=8 mult=8

* First-stage loads, gates on the CMFB output
XL1P dp cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44 mult=44
XL1N dn cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=44 mult=44

* Second stage and its loads, mirrored from the bias
XM2P outp dp vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2
XM2N outn dn vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 m=2 mult=2
XL2P outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 m=5 mult=5
XL2N outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 m=5 mult=5

* Miller capacitors with nulling resistors
XRZP dp zp vss sky130_fd_pr__res_xhigh_po w=1.41 l=6.71
XRZN dn zn vss sky130_fd_pr__res_xhigh_po w=1.41 l=6.71
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 w=44.58 l=44.58
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 w=44.58 l=44.58

* Feedback capacitors across R2
XC2P sp outn sky130_fd_pr__cap_mim_m3_1 w=10.37 l=10.37
XC2N sn outp sky130_fd_pr__cap_mim_m3_1 w=10.37 l=10.37

* CMFB pair on outp: split tails, degenerated between the sources
XCIP cmo outp xp vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 mult=1
XCRP cmd vocm yp vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 mult=1
XCTP1 xp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 mult=1
XCTP2 yp vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 mult=1
XCDP_1 xp xcdp_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100.0
XCDP_2 xcdp_1 xcdp_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100.0
XCDP_3 xcdp_2 yp vss sky130_fd_pr__res_xhigh_po w=0.35 l=100.0

* CMFB pair on outn
XCIN cmo outn xn vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 mult=1
XCRN cmd vocm yn vss sky130_fd_pr__nfet_01v8 w=4 l=1 m=1 mult=1
XCTN1 xn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 mult=1
XCTN2 yn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 m=1 mult=1
XCDN_1 xn xcdn_1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100.0
XCDN_2 xcdn_1 xcdn_2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=100.0
XCDN_3 xcdn_2 yn vss sky130_fd_pr__res_xhigh_po w=0.35 l=100.0

* CMFB diodes, mirror and the output diode that sets the load gates. The
* output-side drains get a diode of their own, so both sides of each pair
* see the same drain voltage.
XCLO cmo cmo vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 m=1 mult=1
XCL cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 m=1 mult=1
XCM cmfb cmd vdd vdd sky130_fd_pr__pfet_01v8 w=12.5 l=2 m=2 mult=2
XCO cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 m=22 mult=22

.ends rfia_ota
