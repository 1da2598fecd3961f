.subckt lna_stage2_step bp bn cp cn ep en vb gnd gain0 gain1 gain2 gain3 form=1 cscale=1

* SECTIONS
* Eight Nx 1 units a side at 2.5 mA, as in lna_stage2: a fixed section of four and four switched
* sections of one. Each section has its own emitter coil and n.Le is the same for all of them,
* so every section has the same Gm phase. The coils are inside this block because each section
* needs its own emitter node while the ports stay those of lna_stage2. ep and en are the coil
* returns and go to gnd at the level above.
* A section is switched off at the cold end of its coil. Its base stays on vb and its collector
* on the shared collector, so its Cbc and the CF stay in every state.
.param lsec=100p ; n.Le of a section, 12.5 pH of Le2 in lna's terms

* DEGENERATION
* The section coils sit outside the core, each with its own wire, so every hot end carries its
* coil's winding capacitance and up to 15 fF of wire. On a one-unit section that is several
* times the unit's own emitter capacitance, and above the node's resonance the emitter looks
* capacitive and the base negative, near 150 GHz in both modes. At 364 pH the variant turned
* negative there with the capacitive coil form (design review, Q2). At 100 pH the winding
* capacitance is about a third and the node resonates near 100 to 125 GHz with 15 fF, so no damping
* resistor is needed, and the lighter degeneration gives back the gain at ss_hot. A 100 ohm
* rsil in each section's base held the 364 pH sections too, but cost 0.8 dB at ss_hot.

* JUNCTIONS
.func ajun(n,w) {w*(0.68u+(n-1)*0.38u)/2}
.func pjun(n,w) {2*(w+0.34u)+(n-1)*(w+0.38u)}
.param wfs=10u wh=4u ; switch finger, hold width

* FIXED SECTION
* Its 3.8 ohm, against 0.45 ohm for four switches, weakens the fixed section a little. That raises
* the switched share of Gm and holds 6 dB of range at ss_hot, where the interstage tank is most
* sensitive to the load.
xqp1 cp bp eap gnd npn13G2 Nx=1                     ; side p, 0.32 mA a unit
xqp2 cp bp eap gnd npn13G2 Nx=1
xqp3 cp bp eap gnd npn13G2 Nx=1
xqp4 cp bp eap gnd npn13G2 Nx=1
xlap eap rap coil_se l={lsec/4} form={form} cscale={cscale}         ; 25 pH, four units
xrap rap ep gnd rsil w=3.3e-6 l=0.5e-6 b=0          ; 3.8 ohm
xqn1 cn bn ean gnd npn13G2 Nx=1                     ; side n, 0.32 mA a unit
xqn2 cn bn ean gnd npn13G2 Nx=1
xqn3 cn bn ean gnd npn13G2 Nx=1
xqn4 cn bn ean gnd npn13G2 Nx=1
xlan ean ran coil_se l={lsec/4} form={form} cscale={cscale}
xran ran en gnd rsil w=3.3e-6 l=0.5e-6 b=0

* SWITCHED SECTIONS
* gainN high keeps section N on. The switch sits at the cold end of the coil, where its
* junctions do not load the emitter, and its 1.8 ohm is about a tenth of the coil's reactance.

* SECTION 0
xqp5 cp bp e0p gnd npn13G2 Nx=1                     ; one unit
xl0p e0p s0p coil_se l={lsec} form={form} cscale={cscale}           ; 100 pH
xm0p s0p gain0 ep gnd sg13_lv_nmos w={40*wfs} l=0.13u ng=40 as={ajun(40,wfs)} ad={ajun(40,wfs)} ps={pjun(40,wfs)} pd={pjun(40,wfs)} ; 400 um, 1.8 ohm on
xrs0p s0p ep gnd rppd w=0.5e-6 l=96e-6 b=0         ; 50 kohm, dc path of an off emitter
xqn5 cn bn e0n gnd npn13G2 Nx=1
xl0n e0n s0n coil_se l={lsec} form={form} cscale={cscale}
xm0n s0n gain0 en gnd sg13_lv_nmos w={40*wfs} l=0.13u ng=40 as={ajun(40,wfs)} ad={ajun(40,wfs)} ps={pjun(40,wfs)} pd={pjun(40,wfs)}
xrs0n s0n en gnd rppd w=0.5e-6 l=96e-6 b=0

* SECTION 1
xqp6 cp bp e1p gnd npn13G2 Nx=1                     ; one unit
xl1p e1p s1p coil_se l={lsec} form={form} cscale={cscale}           ; 100 pH
xm1p s1p gain1 ep gnd sg13_lv_nmos w={40*wfs} l=0.13u ng=40 as={ajun(40,wfs)} ad={ajun(40,wfs)} ps={pjun(40,wfs)} pd={pjun(40,wfs)} ; 400 um, 1.8 ohm on
xrs1p s1p ep gnd rppd w=0.5e-6 l=96e-6 b=0         ; 50 kohm, dc path of an off emitter
xqn6 cn bn e1n gnd npn13G2 Nx=1
xl1n e1n s1n coil_se l={lsec} form={form} cscale={cscale}
xm1n s1n gain1 en gnd sg13_lv_nmos w={40*wfs} l=0.13u ng=40 as={ajun(40,wfs)} ad={ajun(40,wfs)} ps={pjun(40,wfs)} pd={pjun(40,wfs)}
xrs1n s1n en gnd rppd w=0.5e-6 l=96e-6 b=0

* SECTION 2
xqp7 cp bp e2p gnd npn13G2 Nx=1                     ; one unit
xl2p e2p s2p coil_se l={lsec} form={form} cscale={cscale}           ; 100 pH
xm2p s2p gain2 ep gnd sg13_lv_nmos w={40*wfs} l=0.13u ng=40 as={ajun(40,wfs)} ad={ajun(40,wfs)} ps={pjun(40,wfs)} pd={pjun(40,wfs)} ; 400 um, 1.8 ohm on
xrs2p s2p ep gnd rppd w=0.5e-6 l=96e-6 b=0         ; 50 kohm, dc path of an off emitter
xqn7 cn bn e2n gnd npn13G2 Nx=1
xl2n e2n s2n coil_se l={lsec} form={form} cscale={cscale}
xm2n s2n gain2 en gnd sg13_lv_nmos w={40*wfs} l=0.13u ng=40 as={ajun(40,wfs)} ad={ajun(40,wfs)} ps={pjun(40,wfs)} pd={pjun(40,wfs)}
xrs2n s2n en gnd rppd w=0.5e-6 l=96e-6 b=0

* SECTION 3
xqp8 cp bp e3p gnd npn13G2 Nx=1                     ; one unit
xl3p e3p s3p coil_se l={lsec} form={form} cscale={cscale}           ; 100 pH
xm3p s3p gain3 ep gnd sg13_lv_nmos w={40*wfs} l=0.13u ng=40 as={ajun(40,wfs)} ad={ajun(40,wfs)} ps={pjun(40,wfs)} pd={pjun(40,wfs)} ; 400 um, 1.8 ohm on
xrs3p s3p ep gnd rppd w=0.5e-6 l=96e-6 b=0         ; 50 kohm, dc path of an off emitter
xqn8 cn bn e3n gnd npn13G2 Nx=1
xl3n e3n s3n coil_se l={lsec} form={form} cscale={cscale}
xm3n s3n gain3 en gnd sg13_lv_nmos w={40*wfs} l=0.13u ng=40 as={ajun(40,wfs)} ad={ajun(40,wfs)} ps={pjun(40,wfs)} pd={pjun(40,wfs)}
xrs3n s3n en gnd rppd w=0.5e-6 l=96e-6 b=0

* INPUT HOLD
* An off unit takes its share of the stage-2 input load off the interstage tank, which unloads
* and detunes it, and without a hold the range falls to 5.5 dB at tt. While its section
* is off, a pmos referred to vb puts an RC of about 0.8 kohm and 2.6 fF on the base in its place.
* 4 fF put the low states over 5 deg of phase from state 0 on ss transistors with bcs passives.
xh0p bp gain0 h0p vb sg13_lv_pmos w={wh} l=0.13u ng=1 as={ajun(1,wh)} ad={ajun(1,wh)} ps={pjun(1,wh)} pd={pjun(1,wh)} ; 4 um, 0.8 kohm on with gain0 low
xk0p h0p gnd cap_cmim w=1.3e-6 l=1.3e-6           ; 2.6 fF
xrh0p h0p vb gnd rppd w=0.5e-6 l=96e-6 b=0       ; 50 kohm, holds h at vb while off
xh0n bn gain0 h0n vb sg13_lv_pmos w={wh} l=0.13u ng=1 as={ajun(1,wh)} ad={ajun(1,wh)} ps={pjun(1,wh)} pd={pjun(1,wh)}
xk0n h0n gnd cap_cmim w=1.3e-6 l=1.3e-6
xrh0n h0n vb gnd rppd w=0.5e-6 l=96e-6 b=0
xh1p bp gain1 h1p vb sg13_lv_pmos w={wh} l=0.13u ng=1 as={ajun(1,wh)} ad={ajun(1,wh)} ps={pjun(1,wh)} pd={pjun(1,wh)}
xk1p h1p gnd cap_cmim w=1.3e-6 l=1.3e-6
xrh1p h1p vb gnd rppd w=0.5e-6 l=96e-6 b=0
xh1n bn gain1 h1n vb sg13_lv_pmos w={wh} l=0.13u ng=1 as={ajun(1,wh)} ad={ajun(1,wh)} ps={pjun(1,wh)} pd={pjun(1,wh)}
xk1n h1n gnd cap_cmim w=1.3e-6 l=1.3e-6
xrh1n h1n vb gnd rppd w=0.5e-6 l=96e-6 b=0
xh2p bp gain2 h2p vb sg13_lv_pmos w={wh} l=0.13u ng=1 as={ajun(1,wh)} ad={ajun(1,wh)} ps={pjun(1,wh)} pd={pjun(1,wh)}
xk2p h2p gnd cap_cmim w=1.3e-6 l=1.3e-6
xrh2p h2p vb gnd rppd w=0.5e-6 l=96e-6 b=0
xh2n bn gain2 h2n vb sg13_lv_pmos w={wh} l=0.13u ng=1 as={ajun(1,wh)} ad={ajun(1,wh)} ps={pjun(1,wh)} pd={pjun(1,wh)}
xk2n h2n gnd cap_cmim w=1.3e-6 l=1.3e-6
xrh2n h2n vb gnd rppd w=0.5e-6 l=96e-6 b=0
xh3p bp gain3 h3p vb sg13_lv_pmos w={wh} l=0.13u ng=1 as={ajun(1,wh)} ad={ajun(1,wh)} ps={pjun(1,wh)} pd={pjun(1,wh)}
xk3p h3p gnd cap_cmim w=1.3e-6 l=1.3e-6
xrh3p h3p vb gnd rppd w=0.5e-6 l=96e-6 b=0
xh3n bn gain3 h3n vb sg13_lv_pmos w={wh} l=0.13u ng=1 as={ajun(1,wh)} ad={ajun(1,wh)} ps={pjun(1,wh)} pd={pjun(1,wh)}
xk3n h3n gnd cap_cmim w=1.3e-6 l=1.3e-6
xrh3n h3n vb gnd rppd w=0.5e-6 l=96e-6 b=0

* PIN HOLD
* The switch gates carry RF current, so each gain pin is held to gnd by its own capacitor.
xdg0 gain0 gnd cap_cmim w=20e-6 l=20e-6             ; 0.6 pF
xdg1 gain1 gnd cap_cmim w=20e-6 l=20e-6
xdg2 gain2 gnd cap_cmim w=20e-6 l=20e-6
xdg3 gain3 gnd cap_cmim w=20e-6 l=20e-6

* NEUTRALIZATION
xcfp cp bn cap_cmim w=2.61e-6 l=2.61e-6             ; 10.6 fF, as lna_stage2
xcfn cn bp cap_cmim w=2.61e-6 l=2.61e-6

* BASE FEED
xrbp vb bp gnd rsil w=0.5e-6 l=72.9e-6 b=0            ; 1 kohm, as lna_stage2
xrbn vb bn gnd rsil w=0.5e-6 l=72.9e-6 b=0            ; 1 kohm

* WIRE LOADS
* Taken from the extraction of the drawn stage 2 in lna_core, the emitter share split by units.
xwbp bp gnd cparasitic c=12f
xwbn bn gnd cparasitic c=12f
xwbb bp bn cparasitic c=7.5f
xwcp cp gnd cparasitic c=11.5f
xwcn cn gnd cparasitic c=11.5f
xwcc cp cn cparasitic c=11f
xwxp cp bn cparasitic c=1.1f
xwxn cn bp cparasitic c=1.1f
xwsp cp bp cparasitic c=0.8f
xwsn cn bn cparasitic c=0.8f
xwbap bp eap cparasitic c=4f
xwban bn ean cparasitic c=4f
xwcap cp eap cparasitic c=3f
xwcan cn ean cparasitic c=3f
xweap eap gnd cparasitic c=2.5f
xwean ean gnd cparasitic c=2.5f
xwb0p bp e0p cparasitic c=1f
xwb1p bp e1p cparasitic c=1f
xwb2p bp e2p cparasitic c=1f
xwb3p bp e3p cparasitic c=1f
xwb0n bn e0n cparasitic c=1f
xwb1n bn e1n cparasitic c=1f
xwb2n bn e2n cparasitic c=1f
xwb3n bn e3n cparasitic c=1f
xwe0p e0p gnd cparasitic c=1.5f
xwe1p e1p gnd cparasitic c=1.5f
xwe2p e2p gnd cparasitic c=1.5f
xwe3p e3p gnd cparasitic c=1.5f
xwe0n e0n gnd cparasitic c=1.5f
xwe1n e1n gnd cparasitic c=1.5f
xwe2n e2n gnd cparasitic c=1.5f
xwe3n e3n gnd cparasitic c=1.5f
.ends lna_stage2_step
