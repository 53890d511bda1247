* Pair stand-in with known gate capacitance, unequal sides
.subckt rfia_pair gp gn dp dn tail vss
cgp gp tail 1p
cgn gn vss 2.5p
rtail tail vss 100k
rdp dp vss 1meg
rdn dn vss 1meg
.ends
