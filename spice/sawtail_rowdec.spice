* sawtail 4-to-16 wordline decoder with replica wordline

.subckt sawtail_rowdec_row LOW HIGH EN WL VWL VDD VSS
* row gate, EN at the top of the stack
XMn1 gate EN mid1 VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ EN to WL 0.40 ns at ss_cold, EN input 63 fF in all (sizing/rowdec.py, schematic)
XMn2 mid1 HIGH mid2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, since the address devices load only the predecoders
XMn3 mid2 LOW VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMp1 gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ EN fall to WL fall 0.35 ns at ss_cold
XMp2 gate HIGH VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, only holds unselected rows while EN is high
XMp3 gate LOW VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, only holds unselected rows while EN is high

* wordline driver
XMp4 WL gate VWL VDD sky130_fd_pr__pfet_01v8 w=8.5 l=0.25 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ ss_cold drive of the former 4/0.15, and the decoder draws 0.99 nA in standby at ff_hot (sizing/rowdec.py, schematic)
XMn4 WL gate VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ also holds WL at 0 V while the rail floats in sleep
.ends

.subckt sawtail_rowdec_replica EN WLR VDD VSS
* The sense-enable delay line starts its ramp on WLR, so the replica rises well ahead of every wordline and
* falls after every one. Rise and fall take separate devices: a single wide nMOS and a wide pull-up for the
* rise, a narrow pMOS on the gate node for a late fall.
* The replica's pull-up stays on VDD. With it on the rail, the same header let the rail sag 114 mV at
* ss_cold and 206 mV at ff_hot, and EN to WL grew by 28 ps at ss_cold (run with ngspice outside signoff).
XMn1 gate EN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ no address stack, so WLR leads every wordline by 199 ps or more at ss_cold
XMp1 gate EN VDD VDD sky130_fd_pr__pfet_01v8 w=3.8 l=0.15 ad=1.102 as=1.102 pd=8.18 ps=8.18 $ narrow against the driver gates, so WLR falls at least 41 ps after every wordline (sizing/rowdec.py, schematic)
XMp4 WLR gate VDD VDD sky130_fd_pr__pfet_01v8 w=56 l=0.25 ad=16.24 as=16.24 pd=112.58 ps=112.58 $ replica load and the delay line's 36 legs and reset
XMn4 WLR gate VSS VSS sky130_fd_pr__nfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sharp fall once the gate node has turned
.ends

.subckt sawtail_rowdec A0 A1 A2 A3 EN SLEEP WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WLR VDD VSS
* address complements
xa0 A0 VSS VSS VDD VDD A0B sky130_fd_sc_hd__inv_2
xa1 A1 VSS VSS VDD VDD A1B sky130_fd_sc_hd__inv_2
xa2 A2 VSS VSS VDD VDD A2B sky130_fd_sc_hd__inv_2
xa3 A3 VSS VSS VDD VDD A3B sky130_fd_sc_hd__inv_2

* predecode A1:A0
* Each line drives the 4 um address devices of four rows, so the predecoders are nor2_4.
xlow0 A0 A1 VSS VSS VDD VDD LOW0 sky130_fd_sc_hd__nor2_4
xlow1 A0B A1 VSS VSS VDD VDD LOW1 sky130_fd_sc_hd__nor2_4
xlow2 A0 A1B VSS VSS VDD VDD LOW2 sky130_fd_sc_hd__nor2_4
xlow3 A0B A1B VSS VSS VDD VDD LOW3 sky130_fd_sc_hd__nor2_4

* predecode A3:A2
xhigh0 A2 A3 VSS VSS VDD VDD HIGH0 sky130_fd_sc_hd__nor2_4
xhigh1 A2B A3 VSS VSS VDD VDD HIGH1 sky130_fd_sc_hd__nor2_4
xhigh2 A2 A3B VSS VSS VDD VDD HIGH2 sky130_fd_sc_hd__nor2_4
xhigh3 A2B A3B VSS VSS VDD VDD HIGH3 sky130_fd_sc_hd__nor2_4

* wordline driver supply
* SLEEP high turns the header off and the rail floats. The row gates stay on VDD, so every driver's nMOS
* holds its wordline at 0 V. Rail sag at most 44 mV (2.2% of VDD) in an access, EN to WL at most 14 ps later
* than with the rail tied to VDD, and the rail back within 1% of VDD 1.0 ns after SLEEP falls at ss_cold
* (sizing/rowdec.py, schematic).
XMHEAD vwl SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.25 ad=29.0 as=29.0 pd=200.58 ps=200.58

* rows
xrow0 LOW0 HIGH0 EN WL0 vwl VDD VSS sawtail_rowdec_row
xrow1 LOW1 HIGH0 EN WL1 vwl VDD VSS sawtail_rowdec_row
xrow2 LOW2 HIGH0 EN WL2 vwl VDD VSS sawtail_rowdec_row
xrow3 LOW3 HIGH0 EN WL3 vwl VDD VSS sawtail_rowdec_row
xrow4 LOW0 HIGH1 EN WL4 vwl VDD VSS sawtail_rowdec_row
xrow5 LOW1 HIGH1 EN WL5 vwl VDD VSS sawtail_rowdec_row
xrow6 LOW2 HIGH1 EN WL6 vwl VDD VSS sawtail_rowdec_row
xrow7 LOW3 HIGH1 EN WL7 vwl VDD VSS sawtail_rowdec_row
xrow8 LOW0 HIGH2 EN WL8 vwl VDD VSS sawtail_rowdec_row
xrow9 LOW1 HIGH2 EN WL9 vwl VDD VSS sawtail_rowdec_row
xrow10 LOW2 HIGH2 EN WL10 vwl VDD VSS sawtail_rowdec_row
xrow11 LOW3 HIGH2 EN WL11 vwl VDD VSS sawtail_rowdec_row
xrow12 LOW0 HIGH3 EN WL12 vwl VDD VSS sawtail_rowdec_row
xrow13 LOW1 HIGH3 EN WL13 vwl VDD VSS sawtail_rowdec_row
xrow14 LOW2 HIGH3 EN WL14 vwl VDD VSS sawtail_rowdec_row
xrow15 LOW3 HIGH3 EN WL15 vwl VDD VSS sawtail_rowdec_row

* replica row
* A drawn write wordline is 50 fF of wire (3.1 fF in each column's extraction) and 32 pass gates of
* about 0.75 fF. The gates hold most of their charge near vdd, so a linear capacitor needs 35% extra
* on their part for WLR to fall after every wordline.
xreplica EN WLR VDD VSS sawtail_rowdec_replica
Creplica WLR VSS 85f $ replica of a drawn write wordline
.ends
