# Table sets of rfia

# Input pair and other PMOS, at the pair's finger width
table_set pfet_01v8 12.5

# NMOS loads, second stage and mirrors
table_set nfet_01v8 4
