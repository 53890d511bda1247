rfia ac: baseband gain at 100 Hz, chopper held in each phase
.param chopv = {vdd}
xdut inp inn outp outn vocm chop chopb vdd 0 rfia
vdd vdd 0 {vdd}
vocm vocm 0 0.9
vinp inp 0 dc 0.3 ac 0.5
vinn inn 0 dc 0.3 ac 0.5 180
vchop chop 0 {chopv}
vchopb chopb 0 {vdd - chopv}
cloadp outp 0 2p
cloadn outn 0 2p
.nodeset v(outp)=0.9 v(outn)=0.9
.control
set num_threads=1
ac lin 1 100 100
let gain = db(mag(v(outp) - v(outn)))
echo "gain_db = $&gain"
alterparam chopv = 0
reset
ac lin 1 100 100
let gain = db(mag(v(outp) - v(outn)))
echo "gain_db = $&gain"
.endc
.end
