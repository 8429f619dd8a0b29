* Trimmed sense-enable delay, timed from the replica read wordline
.subckt sawtail_delay IN TRIM0 TRIM1 TRIM2 SLEEP OUT VDD VSS

* ramp reset
XMRESET RAMP IN VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ ramp within 1.4 mV of VDD before the next read at 200 MHz, ss_cold code 0 (sizing/delay.py, schematic)

* replica read stacks
* Each leg copies one cell's read port (access, driver) and the column's footer, so the ramp current follows
* the read-0 bitline current over the corners. The legs average their mismatch down: with 32 of them the sigma
* of RWLR to SE was 3.0 ps at tt and 7.3 ps at ss_cold (sizing/delay.py, 6 samples). Thirty-six legs bring the
* codes back near their former times against the long trip inverter's load and lower trip point.
XMLEG0A RAMP IN LEG0_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG0D LEG0_1 VDD LEG0_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG0F LEG0_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG1A RAMP IN LEG1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG1D LEG1_1 VDD LEG1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG1F LEG1_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG2A RAMP IN LEG2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG2D LEG2_1 VDD LEG2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG2F LEG2_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG3A RAMP IN LEG3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG3D LEG3_1 VDD LEG3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG3F LEG3_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG4A RAMP IN LEG4_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG4D LEG4_1 VDD LEG4_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG4F LEG4_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG5A RAMP IN LEG5_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG5D LEG5_1 VDD LEG5_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG5F LEG5_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG6A RAMP IN LEG6_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG6D LEG6_1 VDD LEG6_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG6F LEG6_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG7A RAMP IN LEG7_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG7D LEG7_1 VDD LEG7_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG7F LEG7_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG8A RAMP IN LEG8_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG8D LEG8_1 VDD LEG8_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG8F LEG8_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG9A RAMP IN LEG9_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG9D LEG9_1 VDD LEG9_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG9F LEG9_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG10A RAMP IN LEG10_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG10D LEG10_1 VDD LEG10_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG10F LEG10_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG11A RAMP IN LEG11_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG11D LEG11_1 VDD LEG11_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG11F LEG11_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG12A RAMP IN LEG12_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG12D LEG12_1 VDD LEG12_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG12F LEG12_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG13A RAMP IN LEG13_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG13D LEG13_1 VDD LEG13_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG13F LEG13_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG14A RAMP IN LEG14_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG14D LEG14_1 VDD LEG14_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG14F LEG14_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG15A RAMP IN LEG15_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG15D LEG15_1 VDD LEG15_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG15F LEG15_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG16A RAMP IN LEG16_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG16D LEG16_1 VDD LEG16_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG16F LEG16_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG17A RAMP IN LEG17_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG17D LEG17_1 VDD LEG17_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG17F LEG17_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG18A RAMP IN LEG18_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG18D LEG18_1 VDD LEG18_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG18F LEG18_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG19A RAMP IN LEG19_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG19D LEG19_1 VDD LEG19_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG19F LEG19_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG20A RAMP IN LEG20_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG20D LEG20_1 VDD LEG20_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG20F LEG20_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG21A RAMP IN LEG21_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG21D LEG21_1 VDD LEG21_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG21F LEG21_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG22A RAMP IN LEG22_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG22D LEG22_1 VDD LEG22_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG22F LEG22_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG23A RAMP IN LEG23_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG23D LEG23_1 VDD LEG23_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG23F LEG23_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG24A RAMP IN LEG24_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG24D LEG24_1 VDD LEG24_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG24F LEG24_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG25A RAMP IN LEG25_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG25D LEG25_1 VDD LEG25_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG25F LEG25_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG26A RAMP IN LEG26_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG26D LEG26_1 VDD LEG26_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG26F LEG26_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG27A RAMP IN LEG27_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG27D LEG27_1 VDD LEG27_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG27F LEG27_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG28A RAMP IN LEG28_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG28D LEG28_1 VDD LEG28_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG28F LEG28_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG29A RAMP IN LEG29_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG29D LEG29_1 VDD LEG29_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG29F LEG29_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG30A RAMP IN LEG30_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG30D LEG30_1 VDD LEG30_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG30F LEG30_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG31A RAMP IN LEG31_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG31D LEG31_1 VDD LEG31_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG31F LEG31_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG32A RAMP IN LEG32_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG32D LEG32_1 VDD LEG32_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG32F LEG32_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG33A RAMP IN LEG33_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG33D LEG33_1 VDD LEG33_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG33F LEG33_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG34A RAMP IN LEG34_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG34D LEG34_1 VDD LEG34_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG34F LEG34_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMLEG35A RAMP IN LEG35_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLEG35D LEG35_1 VDD LEG35_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMLEG35F LEG35_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* trimmed ramp capacitance
* MIM units are linear over the ramp's swing and match to well under a percent, and they sit in the metal
* stack over the legs. A unit is an 8.95 um square, a step of 210 to 310 mV
* of read-0 bitline over the corners (model bench, extracted column).
* Each group hangs from the ramp with its bottom plate held at VDD by a pMOS whose source sits at VDD, so
* the switch has its full gate drive whatever the ramp does. TRIMn high opens the switch and leaves the
* bottom plate floating, which takes the group out. The switches are 20 um per unit, so every group
* charges through the same RC.
XMSW0 BOTTOM0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 um a unit
XC0A RAMP BOTTOM0 sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XMSW1 BOTTOM1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 20 um a unit
XC1A RAMP BOTTOM1 sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XC1B RAMP BOTTOM1 sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XMSW2 BOTTOM2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=80 l=0.15 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 um a unit
XC2A RAMP BOTTOM2 sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XC2B RAMP BOTTOM2 sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XC2C RAMP BOTTOM2 sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XC2D RAMP BOTTOM2 sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95

* pull-up supply of the trip inverter and output driver
* SLEEP high turns the header off. IN stays low in sleep, so RAMP stays at VDD, DELAYED and SE stay low and
* the rail floats. Rail sag at most 57 mV (2.9% of VDD) while SE rises, RWLR to SE at most 4.2 ps later than
* with the rail tied to VDD, and the rail back within 1% of VDD 0.89 ns after SLEEP falls at ss_cold. The line
* draws 0.60 nA in standby at ff_hot (sizing/delay.py, schematic).
XMHEAD vse SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=700 l=0.25 ad=203.0 as=203.0 pd=1400.58 ps=1400.58

* trip
* At L = 0.25 um the pMOS barely conducts until the ramp is far below half supply at ss_cold, so the line
* trips later than with the former 4/0.15 pair and SE comes 11% later at code 0 (1255 against 1130 ps after
* RWLR at ss_cold, sizing/delay.py, schematic). A narrower nMOS or a pMOS wider than 16 um moved SE by under
* 1% (run with ngspice outside signoff).
XMTRIPP DELAYED RAMP vse VDD sky130_fd_pr__pfet_01v8 w=16 l=0.25 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMTRIPN DELAYED RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* AND with IN
* IN pulls GATE_B up directly, so OUT falls with IN and the sense amplifiers reset at once. The stack's IN
* device is as wide as the DELAYED one, because the stack sets SE's rising edge into the long output
* pull-ups.
XMGATEINA GATE_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMGATEINB GATE_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMGATEINC GATE_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMGATED GATE_B DELAYED VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds GATE_B before the ramp trips
XMGATEND GATE_B DELAYED GATEMID VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMGATENIN GATEMID IN VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output driver
* The pull-ups set the SE edge into the 16 sense amplifiers and their wire, and at 9.3/0.25 they have the
* ss_cold drive of the former 4.4/0.15. Into 200 fF SE rises from 10% to 90% in 113 ps and falls 288 ps
* after RWLR at ss_cold (sizing/delay.py, schematic).
XMOUTP0 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN0 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOUTP1 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN1 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOUTP2 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN2 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOUTP3 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN3 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOUTP4 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN4 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOUTP5 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN5 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOUTP6 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN6 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOUTP7 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN7 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOUTP8 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN8 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMOUTP9 OUT GATE_B vse VDD sky130_fd_pr__pfet_01v8 w=9.3 l=0.25 ad=2.697 as=2.697 pd=19.18 ps=19.18
XMOUTN9 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends sawtail_delay
