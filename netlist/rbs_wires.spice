* ==============================================================================================
* rbs_wires.spice  estimated wire loads of the undrawn periphery
* ==============================================================================================
* Lumped capacitance to ground from each line's length and the kit's Magic extraction rules
* (sky130A.tech, nominal style): metal1 25.78 aF/um2 area and 40.57 aF/um a side, metal2 17.5 and
* 37.76, at the 0.14 um minimum width. Coupling between lines and wire resistance (under 100 ohm
* on the longest) are left out. A line leaves this block when its block is drawn.
.subckt rbs_wires PREB SAE CSEN WDEN PDA GLO GHI RBL WLEN TRIPB RDC RD PRE BOOST RWLB
+ AR0 AR1 AR2 AR3
+ DR0 DR1 DR2 DR3 DR4 DR5 DR6 DR7 DR8 DR9 DR10 DR11 DR12 DR13 DR14 DR15
+ BMR0 BMR1 BMR2 BMR3 BMR4 BMR5 BMR6 BMR7 BMR8 BMR9 BMR10 BMR11 BMR12 BMR13 BMR14 BMR15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ VSS

* --- lengths (um) ----------------------------------------------------------------------------
* core from its drawing; the timer, sequencer and boost driver sit at the decoder-side corner
.param core_width  = 82.0
.param core_height = 63.6
.param pitch       = 4.72
.param corner_run  = 10
.param q_run       = 30
.param c_m1        = 0.0848e-15
.param c_m2        = 0.0780e-15

* --- along the core, metal1 ----------------------------------------------------------------
CPREB  PREB  VSS {c_m1*(core_width + corner_run)}
CSAE   SAE   VSS {c_m1*(core_width + corner_run)}
CCSEN  CSEN  VSS {c_m1*(core_width + corner_run)}
CWDEN  WDEN  VSS {c_m1*(core_width + corner_run)}
* PDA also runs up the decoder to the row clamps
CPDA   PDA   VSS {c_m1*(core_width + corner_run) + c_m2*core_height}

* --- corner runs, metal2 --------------------------------------------------------------------
CGLO   GLO   VSS {c_m2*corner_run}
CGHI   GHI   VSS {c_m2*corner_run}
CRBL   RBL   VSS {c_m2*corner_run}
CWLEN  WLEN  VSS {c_m2*corner_run}
CTRIPB TRIPB VSS {c_m2*corner_run}
CRDC   RDC   VSS {c_m2*corner_run}
CRD    RD    VSS {c_m2*2*corner_run}
CPRE   PRE   VSS {c_m2*corner_run}
CBOOST BOOST VSS {c_m2*corner_run}
CRWLB  RWLB  VSS {c_m2*corner_run/2}

* --- addresses to the predecoders at the decoder's foot, metal2 ------------------------------
CAR0   AR0   VSS {c_m2*2*corner_run}
CAR1   AR1   VSS {c_m2*2*corner_run}
CAR2   AR2   VSS {c_m2*2*corner_run}
CAR3   AR3   VSS {c_m2*2*corner_run}

* --- write data and mask from the sequencer to column i, metal1 -------------------------------
CDR0   DR0   VSS {c_m1*(corner_run + 0.5*pitch)}
CDR1   DR1   VSS {c_m1*(corner_run + 1.5*pitch)}
CDR2   DR2   VSS {c_m1*(corner_run + 2.5*pitch)}
CDR3   DR3   VSS {c_m1*(corner_run + 3.5*pitch)}
CDR4   DR4   VSS {c_m1*(corner_run + 4.5*pitch)}
CDR5   DR5   VSS {c_m1*(corner_run + 5.5*pitch)}
CDR6   DR6   VSS {c_m1*(corner_run + 6.5*pitch)}
CDR7   DR7   VSS {c_m1*(corner_run + 7.5*pitch)}
CDR8   DR8   VSS {c_m1*(corner_run + 8.5*pitch)}
CDR9   DR9   VSS {c_m1*(corner_run + 9.5*pitch)}
CDR10  DR10  VSS {c_m1*(corner_run + 10.5*pitch)}
CDR11  DR11  VSS {c_m1*(corner_run + 11.5*pitch)}
CDR12  DR12  VSS {c_m1*(corner_run + 12.5*pitch)}
CDR13  DR13  VSS {c_m1*(corner_run + 13.5*pitch)}
CDR14  DR14  VSS {c_m1*(corner_run + 14.5*pitch)}
CDR15  DR15  VSS {c_m1*(corner_run + 15.5*pitch)}
CBMR0  BMR0  VSS {c_m1*(corner_run + 0.5*pitch)}
CBMR1  BMR1  VSS {c_m1*(corner_run + 1.5*pitch)}
CBMR2  BMR2  VSS {c_m1*(corner_run + 2.5*pitch)}
CBMR3  BMR3  VSS {c_m1*(corner_run + 3.5*pitch)}
CBMR4  BMR4  VSS {c_m1*(corner_run + 4.5*pitch)}
CBMR5  BMR5  VSS {c_m1*(corner_run + 5.5*pitch)}
CBMR6  BMR6  VSS {c_m1*(corner_run + 6.5*pitch)}
CBMR7  BMR7  VSS {c_m1*(corner_run + 7.5*pitch)}
CBMR8  BMR8  VSS {c_m1*(corner_run + 8.5*pitch)}
CBMR9  BMR9  VSS {c_m1*(corner_run + 9.5*pitch)}
CBMR10 BMR10 VSS {c_m1*(corner_run + 10.5*pitch)}
CBMR11 BMR11 VSS {c_m1*(corner_run + 11.5*pitch)}
CBMR12 BMR12 VSS {c_m1*(corner_run + 12.5*pitch)}
CBMR13 BMR13 VSS {c_m1*(corner_run + 13.5*pitch)}
CBMR14 BMR14 VSS {c_m1*(corner_run + 14.5*pitch)}
CBMR15 BMR15 VSS {c_m1*(corner_run + 15.5*pitch)}

* --- Q from each sense amplifier to the macro's edge, metal2 ----------------------------------
CQ0    Q0    VSS {c_m2*q_run}
CQ1    Q1    VSS {c_m2*q_run}
CQ2    Q2    VSS {c_m2*q_run}
CQ3    Q3    VSS {c_m2*q_run}
CQ4    Q4    VSS {c_m2*q_run}
CQ5    Q5    VSS {c_m2*q_run}
CQ6    Q6    VSS {c_m2*q_run}
CQ7    Q7    VSS {c_m2*q_run}
CQ8    Q8    VSS {c_m2*q_run}
CQ9    Q9    VSS {c_m2*q_run}
CQ10   Q10   VSS {c_m2*q_run}
CQ11   Q11   VSS {c_m2*q_run}
CQ12   Q12   VSS {c_m2*q_run}
CQ13   Q13   VSS {c_m2*q_run}
CQ14   Q14   VSS {c_m2*q_run}
CQ15   Q15   VSS {c_m2*q_run}
.ends rbs_wires
