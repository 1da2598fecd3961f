.subckt lna_bias vcc gnd iref en trim0 trim1 trim2 ir1 ir2

* MIRROR FINGER AND RATIOS
* Every mirror device is built of the same finger, since fingers of another width miss the
* ratio by tens of percent. One unit of n1 or n2 fingers is 1/32 of the code-4 current.
* Below code 4 a code step is one unit, and from code 4 up it is two, so code 0 keeps 28/32
* of nominal and code 7 gives 38/32. The down steps are halved because a slow part at 85 C
* had only 2 dB of S21 over the limit at code 4, and a cut to 24/32 took 2.2 dB of it.
* n2 sets stage 2 at 5 mA, since a slow part at 85 C with fast resistors and capacitors lost
* another 1.7 dB and fell under 14 dB at codes 0 and 4 with 4 mA.
.param wf=2u lf=1.2u ; 1 uA a finger, 0.6 uA a square, moderate inversion
.param nd=10 n1=3 n2=10 ; ir1 96 uA, ir2 320 uA at code 4 from 10 uA

* JUNCTIONS
* A device of n fingers has two end diffusions of 0.34u and n-1 shared ones of 0.38u.
* Area and perimeter are split evenly between source and drain.
.func ajun(n,w) {w*(0.68u+(n-1)*0.38u)/2}
.func pjun(n,w) {2*(w+0.34u)+(n-1)*(w+0.38u)}

* REFERENCE DIODE
* The stages settle to 1 % within 0.53 us of enable at the slowest corner and code, so the
* gate line has no start-up boost.
xpref iref iref vcc vcc sg13_lv_pmos w={nd*wf} l={lf} ng={nd} as={ajun(nd,wf)} ad={ajun(nd,wf)} ps={pjun(nd,wf)} pd={pjun(nd,wf)} ; ten fingers carry iref

* IR1 LEGS
xp1f ir1 iref vcc vcc sg13_lv_pmos w={28*n1*wf} l={lf} ng={28*n1} as={ajun(28*n1,wf)} ad={ajun(28*n1,wf)} ps={pjun(28*n1,wf)} pd={pjun(28*n1,wf)} ; 28 of 32 units, always on
xp10 ir1 g0 vcc vcc sg13_lv_pmos w={n1*wf} l={lf} ng={n1} as={ajun(n1,wf)} ad={ajun(n1,wf)} ps={pjun(n1,wf)} pd={pjun(n1,wf)} ; trim0, one unit
xp10h ir1 g0h vcc vcc sg13_lv_pmos w={n1*wf} l={lf} ng={n1} as={ajun(n1,wf)} ad={ajun(n1,wf)} ps={pjun(n1,wf)} pd={pjun(n1,wf)} ; trim0 with trim2, one more unit
xp11 ir1 g1 vcc vcc sg13_lv_pmos w={2*n1*wf} l={lf} ng={2*n1} as={ajun(2*n1,wf)} ad={ajun(2*n1,wf)} ps={pjun(2*n1,wf)} pd={pjun(2*n1,wf)} ; trim1, two units
xp11h ir1 g1h vcc vcc sg13_lv_pmos w={2*n1*wf} l={lf} ng={2*n1} as={ajun(2*n1,wf)} ad={ajun(2*n1,wf)} ps={pjun(2*n1,wf)} pd={pjun(2*n1,wf)} ; trim1 with trim2, two more units
xp12 ir1 g2 vcc vcc sg13_lv_pmos w={4*n1*wf} l={lf} ng={4*n1} as={ajun(4*n1,wf)} ad={ajun(4*n1,wf)} ps={pjun(4*n1,wf)} pd={pjun(4*n1,wf)} ; trim2, four units

* IR2 LEGS
xp2f ir2 iref vcc vcc sg13_lv_pmos w={28*n2*wf} l={lf} ng={28*n2} as={ajun(28*n2,wf)} ad={ajun(28*n2,wf)} ps={pjun(28*n2,wf)} pd={pjun(28*n2,wf)} ; 28 of 32 units, always on
xp20 ir2 g0 vcc vcc sg13_lv_pmos w={n2*wf} l={lf} ng={n2} as={ajun(n2,wf)} ad={ajun(n2,wf)} ps={pjun(n2,wf)} pd={pjun(n2,wf)} ; trim0, one unit
xp20h ir2 g0h vcc vcc sg13_lv_pmos w={n2*wf} l={lf} ng={n2} as={ajun(n2,wf)} ad={ajun(n2,wf)} ps={pjun(n2,wf)} pd={pjun(n2,wf)} ; trim0 with trim2, one more unit
xp21 ir2 g1 vcc vcc sg13_lv_pmos w={2*n2*wf} l={lf} ng={2*n2} as={ajun(2*n2,wf)} ad={ajun(2*n2,wf)} ps={pjun(2*n2,wf)} pd={pjun(2*n2,wf)} ; trim1, two units
xp21h ir2 g1h vcc vcc sg13_lv_pmos w={2*n2*wf} l={lf} ng={2*n2} as={ajun(2*n2,wf)} ad={ajun(2*n2,wf)} ps={pjun(2*n2,wf)} pd={pjun(2*n2,wf)} ; trim1 with trim2, two more units
xp22 ir2 g2 vcc vcc sg13_lv_pmos w={4*n2*wf} l={lf} ng={4*n2} as={ajun(4*n2,wf)} ad={ajun(4*n2,wf)} ps={pjun(4*n2,wf)} pd={pjun(4*n2,wf)} ; trim2, four units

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

* TRIM0 WITH TRIM2
xia1n0 nh0 bp0 sa0 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; series nand, twice minimum
xia2n0 sa0 bp2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; series nand, twice minimum
xia1p0 nh0 bp0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; parallel nand
xia2p0 nh0 bp2 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; parallel nand
xia3n0 ah0 nh0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xia3p0 ah0 nh0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xtn0h g0h ah0 iref gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; pass gate, carries no dc current
xtp0h g0h nh0 iref vcc sg13_lv_pmos w=2u l=0.13u ng=1 as={ajun(1,2u)} ad={ajun(1,2u)} ps={pjun(1,2u)} pd={pjun(1,2u)} ; pass gate, passes the 0.6 V gate line well
xoff0h g0h ah0 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; legs off, leakage only

* TRIM1 WITH TRIM2
xia1n1 nh1 bp1 sa1 gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; series nand, twice minimum
xia2n1 sa1 bp2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; series nand, twice minimum
xia1p1 nh1 bp1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; parallel nand
xia2p1 nh1 bp2 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; parallel nand
xia3n1 ah1 nh1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1 as={ajun(1,0.5u)} ad={ajun(1,0.5u)} ps={pjun(1,0.5u)} pd={pjun(1,0.5u)} ; minimum inverter
xia3p1 ah1 nh1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; twice n for balance
xtn1h g1h ah1 iref gnd sg13_lv_nmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; pass gate, carries no dc current
xtp1h g1h nh1 iref vcc sg13_lv_pmos w=2u l=0.13u ng=1 as={ajun(1,2u)} ad={ajun(1,2u)} ps={pjun(1,2u)} pd={pjun(1,2u)} ; pass gate, passes the 0.6 V gate line well
xoff1h g1h ah1 vcc vcc sg13_lv_pmos w=1u l=0.13u ng=1 as={ajun(1,1u)} ad={ajun(1,1u)} ps={pjun(1,1u)} pd={pjun(1,1u)} ; legs off, leakage only

* WIRE LOADS
xwg iref gnd cparasitic c=20f
xw0 g0 gnd cparasitic c=5f
xw1 g1 gnd cparasitic c=5f
xw2 g2 gnd cparasitic c=5f
xw0h g0h gnd cparasitic c=5f
xw1h g1h gnd cparasitic c=5f
xwo1 ir1 gnd cparasitic c=10f
xwo2 ir2 gnd cparasitic c=10f
.ends lna_bias
