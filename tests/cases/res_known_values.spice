* Gain network stand-in with known values, unequal halves
.subckt rfia_res ap an sp sn op on vss
r1p ap sp 100k
r2p sp op 1meg
r1n an sn 110k
r2n sn on 1.2meg
.ends
