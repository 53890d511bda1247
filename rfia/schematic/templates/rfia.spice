* rfia chopper instrumentation amplifier

.subckt rfia inp inn outp outn vocm chop chopb vdd vss

* Chopper, gain network and input pair; R2 of each half returns from the other output
XCHOP inp inn chop chopb ca cb vss rfia_chop
XRES ca cb sp sn outn outp vss rfia_res
XPAIR sp sn dp dn tail vss rfia_pair

* Loads, second stage, compensation and CMFB
XOTA sp sn dp dn tail outp outn cmfb vocm vbp vbn vdd vss rfia_ota

* Bias and start-up
XBIAS vbp vbn vres vdd vss rfia_bias

.ends rfia
