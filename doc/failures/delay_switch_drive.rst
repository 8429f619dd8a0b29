Trim switches of the delay line without gate drive
==================================================

The first binary capacitor units hung from the ramp through pMOS switches in series with their top
plates. Such a switch has its source at the unit, which falls with the ramp, so it loses gate drive and
gains body effect just where the trip inverter decides. At ss_cold the units were barely connected
within a read, and the code steps came out about 80 ps there against about 180 ps with the units
fully on the ramp. At ff_hot, where the ramp is fast, the 2 um switch of the single unit (RC about
45 ps) shortened the step from code 7 to 6 to 19 ps against 44 to 49 ps for the others (delay line on
the read decoder, run with ngspice outside signoff, schematic).

Each group now has its top plate on the ramp and its bottom plate held at VDD by a pMOS whose source
is at VDD, so the switch has full gate drive whatever the ramp does. A switch that is off leaves the
bottom plate floating below VDD, which only reverse-biases its junction. The switches are 20 um per
unit, so every group charges through the same RC, and a half unit behind a switch that is always on
gives code 7 the same lag as the other codes. The step from code 7 to 6 is now 0.96 of the others at
ff_hot (sizing/delay.py, schematic).
