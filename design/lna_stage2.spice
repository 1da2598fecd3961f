.subckt lna_stage2 bp bn cp cn ep en vb gnd

* PAIR
* Eight Nx 1 units a side at 2.5 mA, below the fT peak, where gain per current is high.
xqp1 cp bp ep gnd npn13G2 Nx=1                      ; side p, 0.32 mA a unit
xqp2 cp bp ep gnd npn13G2 Nx=1
xqp3 cp bp ep gnd npn13G2 Nx=1
xqp4 cp bp ep gnd npn13G2 Nx=1
xqp5 cp bp ep gnd npn13G2 Nx=1
xqp6 cp bp ep gnd npn13G2 Nx=1
xqp7 cp bp ep gnd npn13G2 Nx=1
xqp8 cp bp ep gnd npn13G2 Nx=1
xqn1 cn bn en gnd npn13G2 Nx=1                      ; side n, 0.32 mA a unit
xqn2 cn bn en gnd npn13G2 Nx=1
xqn3 cn bn en gnd npn13G2 Nx=1
xqn4 cn bn en gnd npn13G2 Nx=1
xqn5 cn bn en gnd npn13G2 Nx=1
xqn6 cn bn en gnd npn13G2 Nx=1
xqn7 cn bn en gnd npn13G2 Nx=1
xqn8 cn bn en gnd npn13G2 Nx=1

* NEUTRALIZATION
xcfp cp bn cap_cmim w=2.61e-6 l=2.61e-6             ; 10.6 fF, 23 % under least S12 as in stage 1
xcfn cn bp cap_cmim w=2.61e-6 l=2.61e-6

* BASE FEED
* Rb2 is copied in the stage-2 replica scaled by 8, so its drop of 3 to 6 mV tracks.
xrbp vb bp gnd rsil w=0.5e-6 l=72.9e-6 b=0            ; 1 kohm
xrbn vb bn gnd rsil w=0.5e-6 l=72.9e-6 b=0            ; 1 kohm
.ends lna_stage2
