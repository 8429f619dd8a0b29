* sawtail column write driver

.subckt sawtail_wdrv D WEN WBL WBLB VDD VSS
* input inverters
XMn1 wenb WEN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp1 wenb WEN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on whenever the driver idles
XMn2 db D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMp2 db D VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ off in standby while D is latched high, so long, and twice as wide to keep its drive

* floating supply of the clear and set gates
* The two NOR gates share their WEN-gated pMOS, which is the switch: with WEN low it is off and vwd falls to 0 V
* through whichever of XMp4 and XMp6 is on, so the switch alone holds VDD off and leaks.
XMswitch vwd wenb VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for standby, as strong as the 0.84/0.15 it replaces in each gate

* clear is high to write a 0
XMn3 clear wenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, only the driver gate to discharge
XMn4 clear D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, only the driver gate to discharge
XMp4 clear D vwd VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ D to WBL fall 0.20 ns at ss_cold, WEN to settled bitlines 0.67 ns (sizing/wdrv.py, schematic)

* set is high to write a 1
XMn5 set wenb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors the clear gate
XMn6 set db VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ mirrors the clear gate
XMp6 set db vwd VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors the clear gate

* bitline drivers
XMn7 WBL clear VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ WBL lifts at most 0.12 V while a cell flips, 72 ps at fs_hot
XMp7 WBL clear VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ D to WBL high 0.44 ns at ss_cold, 0.61 ns at 0.84 um
XMn8 WBLB set VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ mirrors WBL
XMp8 WBLB set VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ mirrors WBL
.ends
