* sawtail 4-to-16 wordline decoder with replica wordline

.subckt sawtail_rowdec_row LOW HIGH EN WL VDD VSS
* row gate, EN at the top of the stack
XMn1 gate EN mid1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ EN to WL 0.25 ns at ss_cold, EN load 1.6 fF a row
XMn2 mid1 HIGH mid2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the EN device in the stack
XMn3 mid2 LOW VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ matches the EN device in the stack
XMp1 gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ EN fall to WL fall 0.23 ns at ss_cold, 0.32 ns at min size
XMp2 gate HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, only holds unselected rows while EN is high
XMp3 gate LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, only holds unselected rows while EN is high

* wordline driver
XMp4 WL gate VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drawn wordline about 57 fF, read-0 split at sf_cold code 6 from -68 to -632 mV over 2 um (margin bench, nominal, extracted)
XMn4 WL gate VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ doubled with the pull-up, the first cut's 2:1 ratio
.ends

.subckt sawtail_rowdec_replica EN WLR VDD VSS
* The sense-enable delay line starts its ramp on WLR, so the replica rises well ahead of every wordline and
* falls after every one. Rise and fall take separate devices: a single wide nMOS and a wide pull-up for the
* rise, a narrow pMOS on the gate node for a late fall.
XMn1 gate EN VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ no address stack, so WLR leads
XMp1 gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow against the driver gates, so WLR falls at least 50 ps after every wordline (sizing/rowdec.py, schematic)
XMp4 WLR gate VDD VDD sky130_fd_pr__pfet_01v8 w=32.0 l=0.15 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ replica load and the delay line's 32 legs and reset
XMn4 WLR gate VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sharp fall once the gate node has turned
.ends

.subckt sawtail_rowdec A0 A1 A2 A3 EN WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDD VSS
* address complements
xa0 A0 VSS VSS VDD VDD A0B sky130_fd_sc_hd__inv_1
xa1 A1 VSS VSS VDD VDD A1B sky130_fd_sc_hd__inv_1
xa2 A2 VSS VSS VDD VDD A2B sky130_fd_sc_hd__inv_1
xa3 A3 VSS VSS VDD VDD A3B sky130_fd_sc_hd__inv_1

* predecode A1:A0
xlow0 A0 A1 VSS VSS VDD VDD LOW0 sky130_fd_sc_hd__nor2_1
xlow1 A0B A1 VSS VSS VDD VDD LOW1 sky130_fd_sc_hd__nor2_1
xlow2 A0 A1B VSS VSS VDD VDD LOW2 sky130_fd_sc_hd__nor2_1
xlow3 A0B A1B VSS VSS VDD VDD LOW3 sky130_fd_sc_hd__nor2_1

* predecode A3:A2
xhigh0 A2 A3 VSS VSS VDD VDD HIGH0 sky130_fd_sc_hd__nor2_1
xhigh1 A2B A3 VSS VSS VDD VDD HIGH1 sky130_fd_sc_hd__nor2_1
xhigh2 A2 A3B VSS VSS VDD VDD HIGH2 sky130_fd_sc_hd__nor2_1
xhigh3 A2B A3B VSS VSS VDD VDD HIGH3 sky130_fd_sc_hd__nor2_1

* rows
xrow0 LOW0 HIGH0 EN WL0 VDD VSS sawtail_rowdec_row
xrow1 LOW1 HIGH0 EN WL1 VDD VSS sawtail_rowdec_row
xrow2 LOW2 HIGH0 EN WL2 VDD VSS sawtail_rowdec_row
xrow3 LOW3 HIGH0 EN WL3 VDD VSS sawtail_rowdec_row
xrow4 LOW0 HIGH1 EN WL4 VDD VSS sawtail_rowdec_row
xrow5 LOW1 HIGH1 EN WL5 VDD VSS sawtail_rowdec_row
xrow6 LOW2 HIGH1 EN WL6 VDD VSS sawtail_rowdec_row
xrow7 LOW3 HIGH1 EN WL7 VDD VSS sawtail_rowdec_row
xrow8 LOW0 HIGH2 EN WL8 VDD VSS sawtail_rowdec_row
xrow9 LOW1 HIGH2 EN WL9 VDD VSS sawtail_rowdec_row
xrow10 LOW2 HIGH2 EN WL10 VDD VSS sawtail_rowdec_row
xrow11 LOW3 HIGH2 EN WL11 VDD VSS sawtail_rowdec_row
xrow12 LOW0 HIGH3 EN WL12 VDD VSS sawtail_rowdec_row
xrow13 LOW1 HIGH3 EN WL13 VDD VSS sawtail_rowdec_row
xrow14 LOW2 HIGH3 EN WL14 VDD VSS sawtail_rowdec_row
xrow15 LOW3 HIGH3 EN WL15 VDD VSS sawtail_rowdec_row

* replica row
* A drawn write wordline is 50 fF of wire (3.1 fF in each column's extraction) and 32 pass gates of
* about 0.75 fF. The gates hold most of their charge near vdd, so a linear capacitor needs 35% extra
* on their part for WLR to fall after every wordline.
xreplica EN WLR VDD VSS sawtail_rowdec_replica
Creplica WLR VSS 85f $ replica of a drawn write wordline
.ends
