* ==============================================================================================
* rbs_hdr.spice  PMOS header pair of one column's cell supply
* ==============================================================================================
.subckt rbs_hdr CSUP GLO GHI VDD VDD2

* VDD header: returns CSUP from VDD2 within the low phase, untimed; small, since GLO swings on
* every read
XLO    CSUP  GLO   VDD   VDD2 sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
* VDD2 header: ~2.7 kohm at VGS = -1.71 V (ss_cold) into ~90 fF takes CSUP to 95 % before C1
* rises; wider only adds gate charge on GHI, which swings 1.8 V on every read
XHI    CSUP  GHI   VDD2  VDD2 sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends rbs_hdr
