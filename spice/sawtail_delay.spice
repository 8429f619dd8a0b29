* Trimmed sense-enable delay
.subckt sawtail_delay IN TRIM0 TRIM1 TRIM2 OUT VDD VSS

* ramp reset
XMRESET RAMP IN VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ramp at 90% of VDD 1.05 ns after IN falls, ss_cold

* starving legs
* Every leg is a minimum-size copy of the read stack (wordline, data, footer), so the ramp
* follows the read current over the corners. Each leg unit is three 0.42/0.15 devices.
* base, four units, balances the code 0 delay against the code 6 to 7 step
XMBASE0A RAMP IN BASE0_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE0S BASE0_1 VDD BASE0_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE0F BASE0_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE1A RAMP IN BASE1_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE1S BASE1_1 VDD BASE1_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE1F BASE1_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE2A RAMP IN BASE2_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE2S BASE2_1 VDD BASE2_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE2F BASE2_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE3A RAMP IN BASE3_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE3S BASE3_1 VDD BASE3_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMBASE3F BASE3_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
* trim bit 0, 1 unit
XMTRIM0AA RAMP IN TRIM0A_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM0AS TRIM0A_1 TRIM0 TRIM0A_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM0AF TRIM0A_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
* trim bit 1, 2 units
XMTRIM1AA RAMP IN TRIM1A_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM1AS TRIM1A_1 TRIM1 TRIM1A_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM1AF TRIM1A_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM1BA RAMP IN TRIM1B_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM1BS TRIM1B_1 TRIM1 TRIM1B_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM1BF TRIM1B_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
* trim bit 2, 4 units
XMTRIM2AA RAMP IN TRIM2A_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2AS TRIM2A_1 TRIM2 TRIM2A_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2AF TRIM2A_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2BA RAMP IN TRIM2B_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2BS TRIM2B_1 TRIM2 TRIM2B_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2BF TRIM2B_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2CA RAMP IN TRIM2C_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2CS TRIM2C_1 TRIM2 TRIM2C_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2CF TRIM2C_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2DA RAMP IN TRIM2D_1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2DS TRIM2D_1 TRIM2 TRIM2D_2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14
XMTRIM2DF TRIM2D_2 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.063 as=0.063 pd=1.14 ps=1.14

* ramp capacitor
XCRAMP RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2 $ about 175 fF, smallest step 101 mV at fs_hot

* restore
XMRESTOREP DELAYED RAMP VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ the ramp hides its gate load, so drive the NAND hard
XMRESTOREN DELAYED RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trip point near VDD/2

* AND with IN
* IN pulls GATE_B up directly, so OUT falls with IN and the sense amplifiers reset at once.
* pull-up, OUT falls within 170 ps of IN at ss_cold
XMGATEINA GATE_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGATEINB GATE_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGATEINC GATE_B IN VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGATED GATE_B DELAYED VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only holds GATE_B before the ramp trips
* pull-down, DELAYED to GATE_B in 80 ps at ss_cold
XMGATEND GATE_B DELAYED GATEMID VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=1.5 as=1.5 pd=20.3 ps=20.3
XMGATENIN GATEMID IN VSS VSS sky130_fd_pr__nfet_01v8 w=10.0 l=0.15 ad=1.5 as=1.5 pd=20.3 ps=20.3

* output driver, edge under 110 ps at ss_cold into the 16 sense amplifiers and their wire
XMOUTP0 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN0 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOUTP1 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN1 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOUTP2 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN2 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOUTP3 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN3 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOUTP4 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN4 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOUTP5 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN5 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOUTP6 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN6 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOUTP7 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN7 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOUTP8 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN8 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMOUTP9 OUT GATE_B VDD VDD sky130_fd_pr__pfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOUTN9 OUT GATE_B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends sawtail_delay
