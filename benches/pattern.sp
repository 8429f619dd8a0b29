* sawtail pattern at 45% duty
.include ../spice/sawtail.spice
.include ../spice/sawtail_column.spice
.include macro_rig.spice
.include pattern_stimulus.spice

.control
set num_threads=1
run
write pattern.raw
.endc
.end
