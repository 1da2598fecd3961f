* OPERATING-POINT START
* For decks that name the amplifier xdut, lna or lna_step, whose nets carry the same names.
* At ss_hot the sweep's own operating point failed for some coil parameters and not for others
* (cscale 0.49 passed, 0.45, 0.5 and 0.7 failed), with singular-matrix warnings in the core's
* dummy units, whose every terminal sits on gnd. From a start near the bias of every corner it
* converged in all of them, to the same solution within 1e-9 V. Nodeset sets the first guess only.
.nodeset v(xdut.b1p)=0.8 v(xdut.b1n)=0.8 v(xdut.ct1)=0.8 v(xdut.b2p)=0.85 v(xdut.b2n)=0.85
.nodeset v(xdut.c1p)=1.0 v(xdut.c1n)=1.0 v(xdut.c2p)=0.9 v(xdut.c2n)=0.9 v(xdut.ir1)=0.8 v(xdut.ir2)=0.85
