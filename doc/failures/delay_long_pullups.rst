Sense-enable delay with long pull-ups
=====================================

The delay line's trip inverter and SE driver sit off in standby, so their pMOS went to
L = 0.25 um: the driver's pull-ups from 4.4/0.15 to 9.3/0.25, which keeps their drive at ss_cold,
and the trip inverter's pMOS from 4/0.15 to 16/0.25 with a 0.8 um nMOS. SE then comes 11% later
at code 0 and 14% later at code 7 at ss_cold (1255 against 1130 ps and 360 against 314 ps after
RWLR), and the steps grow by 10% (sizing/delay.py, schematic). Code 7 no longer lands in time at
tt (105 ps after RWL, limit 96), ff_hot (60, limit 58) and fs_hot (164, limit 154).

Each change alone shows where the time goes (ss_cold, code 0 and code 7, run with ngspice outside
signoff). The decoder's new replica and the header cost 0.6 and 2.2%. The trip inverter alone costs
5.4 and 2.2%. At L = 0.25 um and -40 C the pMOS only conducts well once the ramp is down to about
0.3 V, against 0.4 V for the old pair, and the ramp is slow there. Neither a narrower nMOS nor a
pMOS wider than 16 um moves the trip by more than 1%. The driver's pull-ups alone cost 8.7 and
19.8%, because GATE_B must now fall to about 0.5 V before they turn on, and their gates carry 3.5
times the charge.

Things tried that did not help:

- Two inverters between GATE_B and the driver: every extra rising edge needs another pMOS that is
  off in standby, and SE came 17 to 46% later.
- A wider AND stack (24 um): the larger load on DELAYED slows the trip by as much as it saves.
- An nMOS follower from the rail to SE, gated by DELAYED: SE crossed 10% at most 7% late, but its
  upper half came from the slow pull-ups, and in the sense amplifier's bench SE to Q grew by 75 ps at
  ss_cold.
- The trip inverter's pMOS at 4/0.15 fed from IN, which leaves no voltage across it in standby:
  alone it kept the trip, but with the long driver pull-ups SE was 10 to 24% late.

What is left is a choice for the ramp: the steps and the code 7 edge are set by the legs and MIM
units, so holding code 7 in time at tt, ff_hot and fs_hot needs a smaller half unit or a trim
table and model taken from the new line.

In the macro the later SE moved the trim edge: the model passed code 7 at every corner (margin at
code 7 of +17.5 mV at ff_hot against -145 mV before), so trim_edge read 7 against its limit of 6,
and `make trim-table` chose code 6 everywhere. Four more legs (36 against 32) raise the ramp's
current by an eighth, which brings the steps back to their former size, and removing the
always-on half unit (a 6 by 6 um MIM capacitor) takes the trip inverter's extra gate load and later
trip back off the ramp. Code 7 then fired 67, 104 and 37 ps after RWL at tt, ss_cold and ff_hot
against 63, 118 and 33 ps before (sizing/delay.py, schematic), the model's edge came back to code 6
at every corner, and the trim table kept code 5 (signoff run of 28eaae1).
