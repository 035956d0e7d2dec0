sa_offset known answer: a stand-in sense amplifier of known offset
* ==============================================================================================
* sa_offset_known.sp  comparator of known offset for the bisection
* ==============================================================================================
* Q reads 1 once BL - BLB exceeds the offset, and the stand-in's latch nodes carry 0.8 of the
* bitline split; the test appends the bench's own .control block.
.param offset = 7.3m
vvdd  vdd      0  1.5
vbl   src_bl   0  1.44
vblb  src_blb  0  1.44
rbl   src_bl   bl   100k
rblb  src_blb  blb  100k
cbl   bl   0  10f
cblb  blb  0  10f
bq    q    0  v = v(bl) - v(blb) > {offset} ? 1.5 : 0
vsae  sae  0  PWL(0 0 0.3n 0 0.4n 1.5)
.subckt latch_nodes bl blb
bsn   sn   0  v = 1.44 + 0.4 * (v(bl) - v(blb))
bsnb  snb  0  v = 1.44 - 0.4 * (v(bl) - v(blb))
.ends latch_nodes
xsa   bl blb  latch_nodes
.save v(q) v(sae) v(xsa.sn) v(xsa.snb)
