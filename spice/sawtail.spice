* sawtail: 16 x 16 two-port 8T register file

.subckt sawtail CLK WE WADDR0 WADDR1 WADDR2 WADDR3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 RE RADDR0 RADDR1 RADDR2 RADDR3 SLEEP TRIM0 TRIM1 TRIM2 VREF
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS

* control and sense timing
xctrl CLK WE RE SLEEP WADDR0 WADDR1 WADDR2 WADDR3 RADDR0 RADDR1 RADDR2 RADDR3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ DONE0 DONE1 DONE2 DONE3 DONE4 DONE5 DONE6 DONE7 DONE8 DONE9 DONE10 DONE11 DONE12 DONE13 DONE14 DONE15
+ WWLR RWLR WEN WWLEN REN PRE_B NTAIL_EN ASLEEP WA0 WA1 WA2 WA3 RA0 RA1 RA2 RA3
+ DL0 DL1 DL2 DL3 DL4 DL5 DL6 DL7 DL8 DL9 DL10 DL11 DL12 DL13 DL14 DL15 VDD VSS sawtail_ctrl
xdelay RWLR TRIM0 TRIM1 TRIM2 ASLEEP SE VDD VSS sawtail_delay

* row decoders
xwdec WA0 WA1 WA2 WA3 WWLEN ASLEEP WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 WWLR VDD VSS sawtail_rowdec
xrdec RA0 RA1 RA2 RA3 REN ASLEEP RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 RWLR VDD VSS sawtail_rowdec

* write drivers
xw0 DL0 WEN WBL0 WBLB0 VDD VSS sawtail_wdrv
xw1 DL1 WEN WBL1 WBLB1 VDD VSS sawtail_wdrv
xw2 DL2 WEN WBL2 WBLB2 VDD VSS sawtail_wdrv
xw3 DL3 WEN WBL3 WBLB3 VDD VSS sawtail_wdrv
xw4 DL4 WEN WBL4 WBLB4 VDD VSS sawtail_wdrv
xw5 DL5 WEN WBL5 WBLB5 VDD VSS sawtail_wdrv
xw6 DL6 WEN WBL6 WBLB6 VDD VSS sawtail_wdrv
xw7 DL7 WEN WBL7 WBLB7 VDD VSS sawtail_wdrv
xw8 DL8 WEN WBL8 WBLB8 VDD VSS sawtail_wdrv
xw9 DL9 WEN WBL9 WBLB9 VDD VSS sawtail_wdrv
xw10 DL10 WEN WBL10 WBLB10 VDD VSS sawtail_wdrv
xw11 DL11 WEN WBL11 WBLB11 VDD VSS sawtail_wdrv
xw12 DL12 WEN WBL12 WBLB12 VDD VSS sawtail_wdrv
xw13 DL13 WEN WBL13 WBLB13 VDD VSS sawtail_wdrv
xw14 DL14 WEN WBL14 WBLB14 VDD VSS sawtail_wdrv
xw15 DL15 WEN WBL15 WBLB15 VDD VSS sawtail_wdrv

* columns, read ports returned to VSS
xc0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL0 WBLB0 PRE_B NTAIL_EN SE VREF Q0 DONE0 RBL0 VSS VDD VSS sawtail_column
xc1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL1 WBLB1 PRE_B NTAIL_EN SE VREF Q1 DONE1 RBL1 VSS VDD VSS sawtail_column
xc2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL2 WBLB2 PRE_B NTAIL_EN SE VREF Q2 DONE2 RBL2 VSS VDD VSS sawtail_column
xc3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL3 WBLB3 PRE_B NTAIL_EN SE VREF Q3 DONE3 RBL3 VSS VDD VSS sawtail_column
xc4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL4 WBLB4 PRE_B NTAIL_EN SE VREF Q4 DONE4 RBL4 VSS VDD VSS sawtail_column
xc5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL5 WBLB5 PRE_B NTAIL_EN SE VREF Q5 DONE5 RBL5 VSS VDD VSS sawtail_column
xc6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL6 WBLB6 PRE_B NTAIL_EN SE VREF Q6 DONE6 RBL6 VSS VDD VSS sawtail_column
xc7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL7 WBLB7 PRE_B NTAIL_EN SE VREF Q7 DONE7 RBL7 VSS VDD VSS sawtail_column
xc8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL8 WBLB8 PRE_B NTAIL_EN SE VREF Q8 DONE8 RBL8 VSS VDD VSS sawtail_column
xc9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL9 WBLB9 PRE_B NTAIL_EN SE VREF Q9 DONE9 RBL9 VSS VDD VSS sawtail_column
xc10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL10 WBLB10 PRE_B NTAIL_EN SE VREF Q10 DONE10 RBL10 VSS VDD VSS sawtail_column
xc11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL11 WBLB11 PRE_B NTAIL_EN SE VREF Q11 DONE11 RBL11 VSS VDD VSS sawtail_column
xc12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL12 WBLB12 PRE_B NTAIL_EN SE VREF Q12 DONE12 RBL12 VSS VDD VSS sawtail_column
xc13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL13 WBLB13 PRE_B NTAIL_EN SE VREF Q13 DONE13 RBL13 VSS VDD VSS sawtail_column
xc14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL14 WBLB14 PRE_B NTAIL_EN SE VREF Q14 DONE14 RBL14 VSS VDD VSS sawtail_column
xc15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ WBL15 WBLB15 PRE_B NTAIL_EN SE VREF Q15 DONE15 RBL15 VSS VDD VSS sawtail_column

* reference decoupling, about 1 pF
xvref VREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=20

* wire loads from the drawn pitch
* Each drawn column carries its own piece of every wordline and column control in its extracted
* netlist (2.8 to 3.1 fF of each wordline across its 13.98 um), so what is left here is the wire from
* each driver to the first column, about 10 um of met1. WEN runs along the 16 write drivers at the
* column pitch, 224 um of met1 at about 0.13 fF/um.
cwwl0 WWL0 VSS 1f
cwwl1 WWL1 VSS 1f
cwwl2 WWL2 VSS 1f
cwwl3 WWL3 VSS 1f
cwwl4 WWL4 VSS 1f
cwwl5 WWL5 VSS 1f
cwwl6 WWL6 VSS 1f
cwwl7 WWL7 VSS 1f
cwwl8 WWL8 VSS 1f
cwwl9 WWL9 VSS 1f
cwwl10 WWL10 VSS 1f
cwwl11 WWL11 VSS 1f
cwwl12 WWL12 VSS 1f
cwwl13 WWL13 VSS 1f
cwwl14 WWL14 VSS 1f
cwwl15 WWL15 VSS 1f
crwl0 RWL0 VSS 1f
crwl1 RWL1 VSS 1f
crwl2 RWL2 VSS 1f
crwl3 RWL3 VSS 1f
crwl4 RWL4 VSS 1f
crwl5 RWL5 VSS 1f
crwl6 RWL6 VSS 1f
crwl7 RWL7 VSS 1f
crwl8 RWL8 VSS 1f
crwl9 RWL9 VSS 1f
crwl10 RWL10 VSS 1f
crwl11 RWL11 VSS 1f
crwl12 RWL12 VSS 1f
crwl13 RWL13 VSS 1f
crwl14 RWL14 VSS 1f
crwl15 RWL15 VSS 1f
cwen WEN VSS 30f
cpre_b PRE_B VSS 1f
cntail_en NTAIL_EN VSS 1f
cse SE VSS 1f
cvref VREF VSS 1f

.ends sawtail
