* sawtail 8T bit cell
.subckt sawtail_cell WWL RWL WBL WBLB RBL VVSS VDD VSS

* storage latch, minimum width, since an 8T cell has no read disturb to size against
* The pull-ups are 0.25 um long because one of them is always off in standby. At ff_hot an idle cell
* then draws 61 pA from VDD, against 3.69 nA with 0.15 um pull-ups (sizing/cell.py, schematic).
* A pull-up only holds its node, so the longer gate costs little: the hold margin is at least 552 mV
* and the cell keeps its state down to 450 mV of supply at every corner (sizing/cell.py, schematic).
XMpul q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpur qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdl q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpdr qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* write pass gates, min size, the cell flips 65 ps after WWL at fs_hot
* The rising node is finished by the pull-up, so it reaches 90% of the supply 223 ps after WWL at
* ss_cold (159 ps with 0.15 um pull-ups), well inside the wordline's high phase (sizing/cell.py, schematic).
XMpgl WBL WWL q VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpgr WBLB WWL qb VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* read port, min size, 54 uA and 5.0 mV/ps on RBL at fs_hot (sizing/cell.py, schematic)
XMra RBL RWL rn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.063 pd=1.42 ps=1.14
XMrd rn qb VVSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.1218 pd=1.14 ps=1.42

.ends
