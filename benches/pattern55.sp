* sawtail pattern at 55% duty
.include macro_rig.spice

.control
set num_threads=1
run
write pattern.raw
.endc
.end
