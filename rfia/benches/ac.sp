rfia ac: baseband gain at 100 Hz, chopper held in each phase
.csparam supply = {vdd}
xdut inp inn outp outn vocm chop chopb vdd 0 rfia
vdd vdd 0 {vdd}
vocm vocm 0 0.9
vinp inp 0 dc 0.3 ac 0.5
vinn inn 0 dc 0.3 ac 0.5 180
vchop chop 0 {vdd}
vchopb chopb 0 0
cloadp outp 0 2p
cloadn outn 0 2p
.nodeset v(outp)=0.9 v(outn)=0.9 v(xdut.sp)=0.35 v(xdut.sn)=0.35 v(xdut.ca)=0.3 v(xdut.cb)=0.3
.control
set num_threads=1
ac lin 1 100 100
let gain = db(mag(v(outp) - v(outn)))
echo "gain_db = $&gain"
alter vchop dc = 0
alter vchopb dc = $&supply
ac lin 1 100 100
let gain = db(mag(v(outp) - v(outn)))
echo "gain_db = $&gain"
.endc
.end
