* ==============================================================================================
* rbs_macro.spice  rinboostsram top level, instances only
* ==============================================================================================
* Included by the benches and never listed as a signoff cell, since a listed parent would hide
* the drawn core's layout.
.subckt rbs_macro VDD VDD2 VSS CLK RST_N PD CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 RDY

* power-down control, periphery switch, RDY isolation
xpwr PD RST_N PREB CLK RDYI PDA RSTB RDY VDDP VDD VDD2 VSS rbs_pwr

* request latches (simulation view: kit buffers around the Icarus model in d_cosim)
xseq CLK RSTB PRE CE WE A0 A1 A2 A3
+ D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ BM0 BM1 BM2 BM3 BM4 BM5 BM6 BM7 BM8 BM9 BM10 BM11 BM12 BM13 BM14 BM15
+ AR0 AR1 AR2 AR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ BMR0 BMR1 BMR2 BMR3 BMR4 BMR5 BMR6 BMR7 BMR8 BMR9 BMR10 BMR11 BMR12 BMR13 BMR14 BMR15
+ RD WR RDYI VDDP VSS rbs_seq

* launch gates and edge order
xtim CLK RD WR RBL RWLB ACT BOOST PREB PRE CSEN WDEN WLEN SAE TRIPB RDC VDDP VSS rbs_timer

* row decoder with the replica row, boost driver and core
xdec AR0 AR1 AR2 AR3 WLEN TRIPB RDC PDA
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15 ENB
+ VDDP VDD VSS rbs_rowdec
xrrow ENB RD TRIPB RDC PDA RWLB VDDP VDD VSS rbs_rrow
xbst BOOST PDA GLO GHI VDD VDD2 VSS rbs_boostdrv
xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WLB0 WLB1 WLB2 WLB3 WLB4 WLB5 WLB6 WLB7 WLB8 WLB9 WLB10 WLB11 WLB12 WLB13 WLB14 WLB15
+ CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 RBL RWLB RCS
+ GLO GHI VDD VDD2 VSS rbs_core

* replica column: precharge with the bitlines, CS never masked. Four drivers on RCS, since the
* replica's k cells raise their C1 from it at once where a real CS feeds one cell.
xprer RBL VDDP PREB VDDP rbs_colpre
xcsr0 CSEN VDDP PDA RCS VDDP VSS rbs_csdrv
xcsr1 CSEN VDDP PDA RCS VDDP VSS rbs_csdrv
xcsr2 CSEN VDDP PDA RCS VDDP VSS rbs_csdrv
xcsr3 CSEN VDDP PDA RCS VDDP VSS rbs_csdrv

* estimated wire loads of the periphery
xwires PREB SAE CSEN WDEN PDA GLO GHI RBL WLEN TRIPB RDC RD PRE BOOST RWLB AR0 AR1 AR2 AR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ BMR0 BMR1 BMR2 BMR3 BMR4 BMR5 BMR6 BMR7 BMR8 BMR9 BMR10 BMR11 BMR12 BMR13 BMR14 BMR15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VSS rbs_wires

* column periphery
xpre0 BL0 BLB0 PREB VDDP rbs_colpre
xcs0 CSEN BMR0 PDA CS0 VDDP VSS rbs_csdrv
xwd0 DR0 BMR0 WDEN BL0 BLB0 VDDP VSS rbs_wdrv
xsa0 BL0 BLB0 SAE PDA Q0 VDDP VDD VSS rbs_sa
xpre1 BL1 BLB1 PREB VDDP rbs_colpre
xcs1 CSEN BMR1 PDA CS1 VDDP VSS rbs_csdrv
xwd1 DR1 BMR1 WDEN BL1 BLB1 VDDP VSS rbs_wdrv
xsa1 BL1 BLB1 SAE PDA Q1 VDDP VDD VSS rbs_sa
xpre2 BL2 BLB2 PREB VDDP rbs_colpre
xcs2 CSEN BMR2 PDA CS2 VDDP VSS rbs_csdrv
xwd2 DR2 BMR2 WDEN BL2 BLB2 VDDP VSS rbs_wdrv
xsa2 BL2 BLB2 SAE PDA Q2 VDDP VDD VSS rbs_sa
xpre3 BL3 BLB3 PREB VDDP rbs_colpre
xcs3 CSEN BMR3 PDA CS3 VDDP VSS rbs_csdrv
xwd3 DR3 BMR3 WDEN BL3 BLB3 VDDP VSS rbs_wdrv
xsa3 BL3 BLB3 SAE PDA Q3 VDDP VDD VSS rbs_sa
xpre4 BL4 BLB4 PREB VDDP rbs_colpre
xcs4 CSEN BMR4 PDA CS4 VDDP VSS rbs_csdrv
xwd4 DR4 BMR4 WDEN BL4 BLB4 VDDP VSS rbs_wdrv
xsa4 BL4 BLB4 SAE PDA Q4 VDDP VDD VSS rbs_sa
xpre5 BL5 BLB5 PREB VDDP rbs_colpre
xcs5 CSEN BMR5 PDA CS5 VDDP VSS rbs_csdrv
xwd5 DR5 BMR5 WDEN BL5 BLB5 VDDP VSS rbs_wdrv
xsa5 BL5 BLB5 SAE PDA Q5 VDDP VDD VSS rbs_sa
xpre6 BL6 BLB6 PREB VDDP rbs_colpre
xcs6 CSEN BMR6 PDA CS6 VDDP VSS rbs_csdrv
xwd6 DR6 BMR6 WDEN BL6 BLB6 VDDP VSS rbs_wdrv
xsa6 BL6 BLB6 SAE PDA Q6 VDDP VDD VSS rbs_sa
xpre7 BL7 BLB7 PREB VDDP rbs_colpre
xcs7 CSEN BMR7 PDA CS7 VDDP VSS rbs_csdrv
xwd7 DR7 BMR7 WDEN BL7 BLB7 VDDP VSS rbs_wdrv
xsa7 BL7 BLB7 SAE PDA Q7 VDDP VDD VSS rbs_sa
xpre8 BL8 BLB8 PREB VDDP rbs_colpre
xcs8 CSEN BMR8 PDA CS8 VDDP VSS rbs_csdrv
xwd8 DR8 BMR8 WDEN BL8 BLB8 VDDP VSS rbs_wdrv
xsa8 BL8 BLB8 SAE PDA Q8 VDDP VDD VSS rbs_sa
xpre9 BL9 BLB9 PREB VDDP rbs_colpre
xcs9 CSEN BMR9 PDA CS9 VDDP VSS rbs_csdrv
xwd9 DR9 BMR9 WDEN BL9 BLB9 VDDP VSS rbs_wdrv
xsa9 BL9 BLB9 SAE PDA Q9 VDDP VDD VSS rbs_sa
xpre10 BL10 BLB10 PREB VDDP rbs_colpre
xcs10 CSEN BMR10 PDA CS10 VDDP VSS rbs_csdrv
xwd10 DR10 BMR10 WDEN BL10 BLB10 VDDP VSS rbs_wdrv
xsa10 BL10 BLB10 SAE PDA Q10 VDDP VDD VSS rbs_sa
xpre11 BL11 BLB11 PREB VDDP rbs_colpre
xcs11 CSEN BMR11 PDA CS11 VDDP VSS rbs_csdrv
xwd11 DR11 BMR11 WDEN BL11 BLB11 VDDP VSS rbs_wdrv
xsa11 BL11 BLB11 SAE PDA Q11 VDDP VDD VSS rbs_sa
xpre12 BL12 BLB12 PREB VDDP rbs_colpre
xcs12 CSEN BMR12 PDA CS12 VDDP VSS rbs_csdrv
xwd12 DR12 BMR12 WDEN BL12 BLB12 VDDP VSS rbs_wdrv
xsa12 BL12 BLB12 SAE PDA Q12 VDDP VDD VSS rbs_sa
xpre13 BL13 BLB13 PREB VDDP rbs_colpre
xcs13 CSEN BMR13 PDA CS13 VDDP VSS rbs_csdrv
xwd13 DR13 BMR13 WDEN BL13 BLB13 VDDP VSS rbs_wdrv
xsa13 BL13 BLB13 SAE PDA Q13 VDDP VDD VSS rbs_sa
xpre14 BL14 BLB14 PREB VDDP rbs_colpre
xcs14 CSEN BMR14 PDA CS14 VDDP VSS rbs_csdrv
xwd14 DR14 BMR14 WDEN BL14 BLB14 VDDP VSS rbs_wdrv
xsa14 BL14 BLB14 SAE PDA Q14 VDDP VDD VSS rbs_sa
xpre15 BL15 BLB15 PREB VDDP rbs_colpre
xcs15 CSEN BMR15 PDA CS15 VDDP VSS rbs_csdrv
xwd15 DR15 BMR15 WDEN BL15 BLB15 VDDP VSS rbs_wdrv
xsa15 BL15 BLB15 SAE PDA Q15 VDDP VDD VSS rbs_sa
.ends rbs_macro
