# Sizes with an unbalanced brace

size pair.device          pfet_01v8
size pair.finger_w        12.5
size pair.l               {1
