* rfia_res, extracted by Magic
.subckt rfia_res ap an sp sn op on vss
Cw0 ap vss 1.2e-15
.ends rfia_res
