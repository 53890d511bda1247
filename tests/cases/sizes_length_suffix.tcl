# Sizes with a unit suffix on a length

size res.l                169.2um
