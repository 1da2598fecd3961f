.subckt lna_stage1 bp bn cp cn ep en ct vb gnd

* PAIR
* Sixteen Nx 1 units a side at 1.5 mA keep the current density low for noise and give
* about 115 fF of neutralized input capacitance, which sets the input P1dB.
xqp1 cp bp ep gnd npn13G2 Nx=1                      ; side p, 94 uA a unit
xqp2 cp bp ep gnd npn13G2 Nx=1
xqp3 cp bp ep gnd npn13G2 Nx=1
xqp4 cp bp ep gnd npn13G2 Nx=1
xqp5 cp bp ep gnd npn13G2 Nx=1
xqp6 cp bp ep gnd npn13G2 Nx=1
xqp7 cp bp ep gnd npn13G2 Nx=1
xqp8 cp bp ep gnd npn13G2 Nx=1
xqp9 cp bp ep gnd npn13G2 Nx=1
xqp10 cp bp ep gnd npn13G2 Nx=1
xqp11 cp bp ep gnd npn13G2 Nx=1
xqp12 cp bp ep gnd npn13G2 Nx=1
xqp13 cp bp ep gnd npn13G2 Nx=1
xqp14 cp bp ep gnd npn13G2 Nx=1
xqp15 cp bp ep gnd npn13G2 Nx=1
xqp16 cp bp ep gnd npn13G2 Nx=1
xqn1 cn bn en gnd npn13G2 Nx=1                      ; side n, 94 uA a unit
xqn2 cn bn en gnd npn13G2 Nx=1
xqn3 cn bn en gnd npn13G2 Nx=1
xqn4 cn bn en gnd npn13G2 Nx=1
xqn5 cn bn en gnd npn13G2 Nx=1
xqn6 cn bn en gnd npn13G2 Nx=1
xqn7 cn bn en gnd npn13G2 Nx=1
xqn8 cn bn en gnd npn13G2 Nx=1
xqn9 cn bn en gnd npn13G2 Nx=1
xqn10 cn bn en gnd npn13G2 Nx=1
xqn11 cn bn en gnd npn13G2 Nx=1
xqn12 cn bn en gnd npn13G2 Nx=1
xqn13 cn bn en gnd npn13G2 Nx=1
xqn14 cn bn en gnd npn13G2 Nx=1
xqn15 cn bn en gnd npn13G2 Nx=1
xqn16 cn bn en gnd npn13G2 Nx=1

* NEUTRALIZATION
* The neutralization sweep on the extracted core puts least S12 at 26.7 fF, where the routing
* already couples 0.6 fF more across than along each side. CF sits 23 % under it, because
* cap wcs against hbt bcs over-neutralizes a CF at least S12 and S11 reads -7.3 dB there.
xcfp cp bn cap_cmim w=3.64e-6 l=3.64e-6             ; 20.5 fF
xcfn cn bp cap_cmim w=3.64e-6 l=3.64e-6             ; 20.5 fF

* BASE FEED
* The centre tap is a differential virtual ground, so Rb1 damps common mode only.
xrb1 vb ct gnd rsil w=0.5e-6 l=6.1e-6 b=0           ; 100 ohm, 1 mV drop
.ends lna_stage1
