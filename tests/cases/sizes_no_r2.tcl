# Sizes without the R2 counts

# Input pair, each side
size pair.device          pfet_01v8
size pair.finger_w        12.5
size pair.l               1
size pair.fingers_a_unit  2
size pair.units_a_side    12
size pair.rows            4
size pair.dummy_columns   1

# Gain network unit and counts, each half
size res.device           res_xhigh_po
size res.w                1.41
size res.l                169.2
size res.r1_series        2
size res.r1_parallel      2
size res.dummies_an_end   1
