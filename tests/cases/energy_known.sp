energy known answer: a 1 pF capacitor charged once through 1 kohm from 1.5 V
* ==============================================================================================
* energy_known.sp  energy known answer, one capacitor charge
* ==============================================================================================
* The source delivers C*V^2 = 2.25 pJ (half stored, half burnt in the resistor).
vs s 0 PWL(0 0 1n 0 1.01n 1.5)
r1 s c 1k
c1 c 0 1p
.tran 1p 20n
.control
set wr_singlescale
set wr_vecnames
run
wrdata known.txt v(s) i(vs)
.endc
.end
