.subckt lna_stage1 bp bn cp cn ep en ct vb gnd

* PAIR
* Four Nx 4 a side at 1.5 mA keep the current density low for noise and give
* about 115 fF of neutralized input capacitance, which sets the input P1dB.
xqp1 cp bp ep gnd npn13G2 Nx=4                      ; side p, 0.375 mA
xqp2 cp bp ep gnd npn13G2 Nx=4
xqp3 cp bp ep gnd npn13G2 Nx=4
xqp4 cp bp ep gnd npn13G2 Nx=4
xqn1 cn bn en gnd npn13G2 Nx=4                      ; side n, 0.375 mA
xqn2 cn bn en gnd npn13G2 Nx=4
xqn3 cn bn en gnd npn13G2 Nx=4
xqn4 cn bn en gnd npn13G2 Nx=4

* NEUTRALIZATION
* Cbc is 29 fF a side (7.3 fF per Nx 4 at Vcb 0.2 V). CF sits 6 % under the value of least
* S12, which splits the room to negative input conductance more evenly between the two sides.
xcfp cp bn cap_cmim w=4.17e-6 l=4.17e-6             ; 26.8 fF
xcfn cn bp cap_cmim w=4.17e-6 l=4.17e-6             ; 26.8 fF

* BASE FEED
* The centre tap is a differential virtual ground, so Rb1 damps common mode only.
xrb1 vb ct gnd rsil w=0.5e-6 l=6.1e-6 b=0           ; 100 ohm, 1 mV drop

* WIRE LOADS
xwbp bp gnd cparasitic c=6f
xwbn bn gnd cparasitic c=6f
xwcp cp gnd cparasitic c=6f
xwcn cn gnd cparasitic c=6f
xwep ep gnd cparasitic c=4f
xwen en gnd cparasitic c=4f
.ends lna_stage1
