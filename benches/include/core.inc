* regulator core with its hand-written levels

.include $ROOT/spice/matlo_core.spice
.include $ROOT/spice/matlo_seqd.spice
.include sg13g2_stdcell.spice
