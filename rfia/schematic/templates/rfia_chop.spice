* rfia input chopper

.subckt rfia_chop inp inn chop chopb ap an vss

* chop high: straight through
XS1 inp chop ap vss sky130_fd_pr__nfet_01v8 w={switch.finger_w} l={switch.l} m={switch.fingers} mult={switch.fingers}
XS2 inn chop an vss sky130_fd_pr__nfet_01v8 w={switch.finger_w} l={switch.l} m={switch.fingers} mult={switch.fingers}

* chopb high: crossed
XS3 inp chopb an vss sky130_fd_pr__nfet_01v8 w={switch.finger_w} l={switch.l} m={switch.fingers} mult={switch.fingers}
XS4 inn chopb ap vss sky130_fd_pr__nfet_01v8 w={switch.finger_w} l={switch.l} m={switch.fingers} mult={switch.fingers}

.ends rfia_chop
