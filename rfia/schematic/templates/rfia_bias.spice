* rfia bias

.subckt rfia_bias vbp vbn vres vdd vss

* PMOS mirror over the NMOS diode
XP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w={bias_p.finger_w} l={bias_p.l} m={bias_p.fingers} mult={bias_p.fingers}
XN1 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w={bias_n.finger_w} l={bias_n.l} m={bias_n.fingers} mult={bias_n.fingers}

* PMOS diode over the wide NMOS with R in its source
XP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w={bias_p.finger_w} l={bias_p.l} m={bias_p.fingers} mult={bias_p.fingers}
XN2 vbp vbn vres vss sky130_fd_pr__nfet_01v8 w={bias_nk.finger_w} l={bias_nk.l} m={bias_nk.fingers} mult={bias_nk.fingers}
XRB vres vss vss sky130_fd_pr__res_xhigh_po w={bias.r_w} l={bias.r_l}

* Start-up: the pull-up holds su high while vbn is low, and su pulls vbp down
XRS vdd su vss sky130_fd_pr__res_xhigh_po w={startup.r_w} l={startup.r_l} series={startup.r_series}
XN3 su vbn vss vss sky130_fd_pr__nfet_01v8 w={startup_sense.finger_w} l={startup_sense.l} m={startup_sense.fingers} mult={startup_sense.fingers}
XN4 vbp su vss vss sky130_fd_pr__nfet_01v8 w={startup_pull.finger_w} l={startup_pull.l} m={startup_pull.fingers} mult={startup_pull.fingers}

.ends rfia_bias
