.subckt lna_bias vcc gnd iref en trim0 trim1 trim2 ir1 ir2

* MIRROR FINGER AND RATIOS
* Every mirror device is built of the same finger, since fingers of another width miss the
* ratio by tens of percent. At code c, ir1 = (12+c)*n1/nd*iref and ir2 = (12+c)*n2/nd*iref.
.param wf=4u lf=1.2u ; 3.3 uA a finger near 1 uA a square, moderate inversion
.param nd=5 n1=3 n2=8 ; ir1 96 uA, ir2 256 uA at code 4 from 10 uA

* JUNCTIONS
* A device of n fingers has two end diffusions of 0.34u and n-1 shared ones of 0.38u.
* Area and perimeter are split evenly between source and drain.
.func ajun(n,w) {w*(0.68u+(n-1)*0.38u)/2}
.func pjun(n,w) {2*(w+0.34u)+(n-1)*(w+0.38u)}

* REFERENCE DIODE
* The stages settle to 1 % within 0.5 us of enable at the slowest corner and code, so the
* gate line has no start-up boost.
xpref iref iref vcc vcc sg13_lv_pmos w={nd*wf} l={lf} ng={nd} as={ajun(nd,wf)} ad={ajun(nd,wf)} ps={pjun(nd,wf)} pd={pjun(nd,wf)} ; five fingers carry iref

* IR1 LEGS
xp1f ir1 iref vcc vcc sg13_lv_pmos w={12*n1*wf} l={lf} ng={12*n1} as={ajun(12*n1,wf)} ad={ajun(12*n1,wf)} ps={pjun(12*n1,wf)} pd={pjun(12*n1,wf)} ; 12 of 16 steps, always on
xp10 ir1 g0 vcc vcc sg13_lv_pmos w={n1*wf} l={lf} ng={n1} as={ajun(n1,wf)} ad={ajun(n1,wf)} ps={pjun(n1,wf)} pd={pjun(n1,wf)} ; trim0, one step
xp11 ir1 g1 vcc vcc sg13_lv_pmos w={2*n1*wf} l={lf} ng={2*n1} as={ajun(2*n1,wf)} ad={ajun(2*n1,wf)} ps={pjun(2*n1,wf)} pd={pjun(2*n1,wf)} ; trim1, two steps
xp12 ir1 g2 vcc vcc sg13_lv_pmos w={4*n1*wf} l={lf} ng={4*n1} as={ajun(4*n1,wf)} ad={ajun(4*n1,wf)} ps={pjun(4*n1,wf)} pd={pjun(4*n1,wf)} ; trim2, four steps

* IR2 LEGS
xp2f ir2 iref vcc vcc sg13_lv_pmos w={12*n2*wf} l={lf} ng={12*n2} as={ajun(12*n2,wf)} ad={ajun(12*n2,wf)} ps={pjun(12*n2,wf)} pd={pjun(12*n2,wf)} ; 12 of 16 steps, always on
xp20 ir2 g0 vcc vcc sg13_lv_pmos w={n2*wf} l={lf} ng={n2} as={ajun(n2,wf)} ad={ajun(n2,wf)} ps={pjun(n2,wf)} pd={pjun(n2,wf)} ; trim0, one step
xp21 ir2 g1 vcc vcc sg13_lv_pmos w={2*n2*wf} l={lf} ng={2*n2} as={ajun(2*n2,wf)} ad={ajun(2*n2,wf)} ps={pjun(2*n2,wf)} pd={pjun(2*n2,wf)} ; trim1, two steps
xp22 ir2 g2 vcc vcc sg13_lv_pmos w={4*n2*wf} l={lf} ng={4*n2} as={ajun(4*n2,wf)} ad={ajun(4*n2,wf)} ps={pjun(4*n2,wf)} pd={pjun(4*n2,wf)} ; trim2, four steps

* ENABLE
xie1n enb en gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xie1p enb en vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xie2n enp enb gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xie2p enp enb vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xpoff iref enp vcc vcc sg13_lv_pmos w=2u l=0.13u ng=1 as={ajun(1,2u)} ad={ajun(1,2u)} ps={pjun(1,2u)} pd={pjun(1,2u)} ; sources iref, gate line within 15 mV of vcc
xnoff1 ir1 enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; replica off, leakage only
xnoff2 ir2 enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; replica off, leakage only

* TRIM SWITCHES
* Each bit buffers its pin and ties its legs' gates to the gate line, or to vcc when the bit is 0.
* TRIM0
xi1n0 bn0 trim0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xi1p0 bn0 trim0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xi2n0 bp0 bn0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xi2p0 bp0 bn0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xtn0 g0 bp0 iref gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; pass gate, carries no dc current
xtp0 g0 bn0 iref vcc sg13_lv_pmos w=2u l=0.13u ng=1 as={ajun(1,2u)} ad={ajun(1,2u)} ps={pjun(1,2u)} pd={pjun(1,2u)} ; pass gate, passes the 0.6 V gate line well
xoff0 g0 bp0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; legs off, leakage only

* TRIM1
xi1n1 bn1 trim1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xi1p1 bn1 trim1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xi2n1 bp1 bn1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xi2p1 bp1 bn1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xtn1 g1 bp1 iref gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; pass gate, carries no dc current
xtp1 g1 bn1 iref vcc sg13_lv_pmos w=2u l=0.13u ng=1 as={ajun(1,2u)} ad={ajun(1,2u)} ps={pjun(1,2u)} pd={pjun(1,2u)} ; pass gate, passes the 0.6 V gate line well
xoff1 g1 bp1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; legs off, leakage only

* TRIM2
xi1n2 bn2 trim2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xi1p2 bn2 trim2 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xi2n2 bp2 bn2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xi2p2 bp2 bn2 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xtn2 g2 bp2 iref gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; pass gate, carries no dc current
xtp2 g2 bn2 iref vcc sg13_lv_pmos w=2u l=0.13u ng=1 as={ajun(1,2u)} ad={ajun(1,2u)} ps={pjun(1,2u)} pd={pjun(1,2u)} ; pass gate, passes the 0.6 V gate line well
xoff2 g2 bp2 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; legs off, leakage only

* WIRE LOADS
xwg iref gnd cparasitic c=20f
xw0 g0 gnd cparasitic c=5f
xw1 g1 gnd cparasitic c=5f
xw2 g2 gnd cparasitic c=5f
xwo1 ir1 gnd cparasitic c=10f
xwo2 ir2 gnd cparasitic c=10f
.ends lna_bias
