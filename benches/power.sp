* sawtail supply power, alternating writes and reads of random data
.include macro_rig.spice

.meas tran supply_current avg i(vmacro) from={power_from} to={power_to}
.meas tran average_mw param='-supply_current*vdd*1000'

* Batch mode runs the .tran itself, and a second run in .control would make the param measure fail.
.control
set num_threads=1
.endc
.end
