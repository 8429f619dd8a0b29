* sawtail column of 16 cells with read footer, precharge and sense amplifier
.subckt sawtail_column RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WBL WBLB PRE_B NTAIL_EN SE VREF Q DONE RBL VSSR VDD VSS

* bit cells
xr0 WWL0 RWL0 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr1 WWL1 RWL1 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr2 WWL2 RWL2 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr3 WWL3 RWL3 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr4 WWL4 RWL4 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr5 WWL5 RWL5 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr6 WWL6 RWL6 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr7 WWL7 RWL7 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr8 WWL8 RWL8 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr9 WWL9 RWL9 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr10 WWL10 RWL10 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr11 WWL11 RWL11 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr12 WWL12 RWL12 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr13 WWL13 RWL13 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr14 WWL14 RWL14 WBL WBLB RBL vvss VDD VSS sawtail_cell
xr15 WWL15 RWL15 WBL WBLB RBL vvss VDD VSS sawtail_cell

* read footer, off outside a read
XMtail vvss NTAIL_EN VSSR VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 87% of the unfooted read current, standby ratio 59 at ff_hot

* read bitline precharge
XMpre RBL PRE_B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ min size, RBL within 10 mV in 2.29 ns at sf_cold

xsa RBL VREF PRE_B SE Q DONE VDD VSS sawtail_sense

.ends
