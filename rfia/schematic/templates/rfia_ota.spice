* rfia amplifier, all but the input pair

.subckt rfia_ota sp sn dp dn tail outp outn cmfb vocm vbp vbn vdd vss

* Tail
XT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w={tail.finger_w} l={tail.l} m={tail.fingers} mult={tail.fingers}

* First-stage loads, gates on the CMFB output
XL1P dp cmfb vss vss sky130_fd_pr__nfet_01v8 w={load1.finger_w} l={load1.l} m={load1.fingers} mult={load1.fingers}
XL1N dn cmfb vss vss sky130_fd_pr__nfet_01v8 w={load1.finger_w} l={load1.l} m={load1.fingers} mult={load1.fingers}

* Second stage and its loads, mirrored from the bias
XM2P outp dp vss vss sky130_fd_pr__nfet_01v8 w={stage2.finger_w} l={stage2.l} m={stage2.fingers} mult={stage2.fingers}
XM2N outn dn vss vss sky130_fd_pr__nfet_01v8 w={stage2.finger_w} l={stage2.l} m={stage2.fingers} mult={stage2.fingers}
XL2P outp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={load2.finger_w} l={load2.l} m={load2.fingers} mult={load2.fingers}
XL2N outn vbp vdd vdd sky130_fd_pr__pfet_01v8 w={load2.finger_w} l={load2.l} m={load2.fingers} mult={load2.fingers}

* Miller capacitors with nulling resistors
XRZP dp zp vss sky130_fd_pr__res_xhigh_po w={rz.w} l={rz.l}
XRZN dn zn vss sky130_fd_pr__res_xhigh_po w={rz.w} l={rz.l}
XCCP zp outp sky130_fd_pr__cap_mim_m3_1 w={cc.w} l={cc.l}
XCCN zn outn sky130_fd_pr__cap_mim_m3_1 w={cc.w} l={cc.l}

* Feedback capacitors across R2
XC2P sp outn sky130_fd_pr__cap_mim_m3_1 w={c2.w} l={c2.l}
XC2N sn outp sky130_fd_pr__cap_mim_m3_1 w={c2.w} l={c2.l}

* CMFB pair on outp: split tails, degenerated between the sources
XCIP cmo outp xp vss sky130_fd_pr__nfet_01v8 w={cmfb_in.finger_w} l={cmfb_in.l} m={cmfb_in.fingers} mult={cmfb_in.fingers}
XCRP cmd vocm yp vss sky130_fd_pr__nfet_01v8 w={cmfb_in.finger_w} l={cmfb_in.l} m={cmfb_in.fingers} mult={cmfb_in.fingers}
XCTP1 xp vbn vss vss sky130_fd_pr__nfet_01v8 w={cmfb_tail.finger_w} l={cmfb_tail.l} m={cmfb_tail.fingers/2} mult={cmfb_tail.fingers/2}
XCTP2 yp vbn vss vss sky130_fd_pr__nfet_01v8 w={cmfb_tail.finger_w} l={cmfb_tail.l} m={cmfb_tail.fingers/2} mult={cmfb_tail.fingers/2}
XCDP xp yp vss sky130_fd_pr__res_xhigh_po w={cmfb.r_w} l={cmfb.r_l} series={cmfb.r_series}

* CMFB pair on outn
XCIN cmo outn xn vss sky130_fd_pr__nfet_01v8 w={cmfb_in.finger_w} l={cmfb_in.l} m={cmfb_in.fingers} mult={cmfb_in.fingers}
XCRN cmd vocm yn vss sky130_fd_pr__nfet_01v8 w={cmfb_in.finger_w} l={cmfb_in.l} m={cmfb_in.fingers} mult={cmfb_in.fingers}
XCTN1 xn vbn vss vss sky130_fd_pr__nfet_01v8 w={cmfb_tail.finger_w} l={cmfb_tail.l} m={cmfb_tail.fingers/2} mult={cmfb_tail.fingers/2}
XCTN2 yn vbn vss vss sky130_fd_pr__nfet_01v8 w={cmfb_tail.finger_w} l={cmfb_tail.l} m={cmfb_tail.fingers/2} mult={cmfb_tail.fingers/2}
XCDN xn yn vss sky130_fd_pr__res_xhigh_po w={cmfb.r_w} l={cmfb.r_l} series={cmfb.r_series}

* CMFB diodes, mirror and the output diode that sets the load gates. The
* output-side drains get a diode of their own, so both sides of each pair
* see the same drain voltage.
XCLO cmo cmo vdd vdd sky130_fd_pr__pfet_01v8 w={cmfb_load.finger_w} l={cmfb_load.l} m={cmfb_load.fingers} mult={cmfb_load.fingers}
XCL cmd cmd vdd vdd sky130_fd_pr__pfet_01v8 w={cmfb_load.finger_w} l={cmfb_load.l} m={cmfb_load.fingers} mult={cmfb_load.fingers}
XCM cmfb cmd vdd vdd sky130_fd_pr__pfet_01v8 w={cmfb_mirror.finger_w} l={cmfb_mirror.l} m={cmfb_mirror.fingers} mult={cmfb_mirror.fingers}
XCO cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w={cmfb_out.finger_w} l={cmfb_out.l} m={cmfb_out.fingers} mult={cmfb_out.fingers}

.ends rfia_ota
