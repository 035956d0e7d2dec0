* ==============================================================================================
* rbs_rrow.spice  replica row driver, reads only
* ==============================================================================================
.subckt rbs_rrow ENB RD TRIPB RDC PDA RWLB VDDP VDD VSS

* A decoder row's gate, wider, and its WLB driver, so that RWLB follows the selected WLB at every
* corner a little ahead of it. xr = NOR(ENB, RDB, TRIP): it fires on reads only, and TRIP shuts it at once
* when the replica bitline trips. ENB's device sits next to xr, so the stack above it is charged
* before ENB falls and RWLB leads the far word line.

* read and trip
XPRI RDB RD VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNRI RDB RD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPTI TRIP TRIPB VDDP VDDP sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNTI TRIP TRIPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* row gate: read device, trip device, enable device, wider than a row's so that RWLB leads
XPGR VGR RDB VDDP VDDP sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPRR VHR TRIP VGR VDDP sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XPHR xr ENB VHR VDDP sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNBR xr RDB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNER xr ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* TRIP's pull-down is the replica's shut path, wider than a row's: RBL falls k times faster
XNTR xr TRIP VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XNDR xr RDC VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XNCR xr PDA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* driver on VDD, as a WLB driver
XPWR RWLB xr VDD VDD sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNWR RWLB xr VSS VSS sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rbs_rrow
