lna neutralization margin of each pair, CF swept by added collector-to-base capacitance
.include ../design/lna_core.spice
.param form=1 cscale=1 dcf1=0 dcf2=0

* DUT
* Assembled as in lna, with current probes between the core's base ports and the
* wires that drive them, so that the pairs' own input admittance can be read.
xmi inp inn mb1p mb1n ct1 gnd lna_match_in form={form} cscale={cscale}
xcore pb1p pb1n ct1 c1p c1n e1p e1n pb2p pb2n c2p c2n e2p e2n ir1 ir2 gnd lna_core
xtank mc1p mc1n mb2p mb2n vcc gnd lna_tank form={form} cscale={cscale}
xmo mc2p mc2n outp outn vcc gnd lna_match_out form={form} cscale={cscale}
xbias vcc gnd iref en trim0 trim1 trim2 ir1 ir2 lna_bias

* WIRING INDUCTANCE
lwb1p mb1p b1p 9.1p                                   ; M5 2.0 um, 14.9 um
lwb1n mb1n b1n 9.1p                                   ; M5 2.0 um, 14.9 um
lwc1p c1p mc1p 12.0p                                  ; M4 1.6 um, 17.8 um
lwc1n c1n mc1n 11.2p                                  ; M4 1.6 um, 16.8 um
lwb2p mb2p b2p 16.2p                                  ; M4 1.4 um, 22.0 um
lwb2n mb2n b2n 15.3p                                  ; M4 1.4 um, 21.0 um
lwc2p c2p mc2p 6.9p                                   ; M5 2.0 um, 12.1 um
lwc2n c2n mc2n 6.9p                                   ; M5 2.0 um, 12.1 um
lwe1p e1p me1p 11.3p                                  ; M4 2.4 um, 18.3 um
lwe1n e1n me1n 12.4p                                  ; M4 2.4 um, 19.6 um
lwe2p e2p me2p 11.3p                                  ; M4 2.4 um, 18.3 um
lwe2n e2n me2n 12.4p                                  ; M4 2.4 um, 19.6 um

* EMITTER COILS
xle1p me1p gnd coil_se l=40p form={form} cscale={cscale}              ; Le1 52 pH with the wire, wT Le1 gives the input its real part
xle1n me1n gnd coil_se l=40p form={form} cscale={cscale}
xrd1p me1p gnd gnd rsil w=0.5e-6 l=6.1e-6 b=0          ; 100 ohm across Le1
xrd1n me1n gnd gnd rsil w=0.5e-6 l=6.1e-6 b=0
xrs1p me1p ms1p gnd rsil w=3e-6 l=3.9e-6 b=0          ; 12 ohm, under the 32 ohm of Le1 at 120 GHz
xcs1p ms1p gnd cap_cmim w=8.9e-6 l=8.9e-6           ; 120 fF, 11 ohm at 120 GHz, 47 ohm at 28 GHz
xrs1n me1n ms1n gnd rsil w=3e-6 l=3.9e-6 b=0
xcs1n ms1n gnd cap_cmim w=8.9e-6 l=8.9e-6
xle2p me2p gnd coil_se l=34p form={form} cscale={cscale}              ; Le2 46 pH with the wire, trades stage-2 gain for linearity
xle2n me2n gnd coil_se l=34p form={form} cscale={cscale}
xrd2p me2p gnd gnd rsil w=1e-6 l=5.92e-6 b=0          ; 50 ohm across Le2
xrd2n me2n gnd gnd rsil w=1e-6 l=5.92e-6 b=0

* PROBES
vpb1p b1p pb1p 0
vpb1n b1n pb1n 0
vpb2p b2p pb2p 0
vpb2n b2n pb2n 0

* CF SWEEP
* Extra capacitance from each collector to the opposite base moves CF either way,
* on the schematic core as on an extracted one.
cd1p c1p pb1n {dcf1}
cd1n c1n pb1p {dcf1}
cd2p c2p pb2n {dcf2}
cd2n c2n pb2p {dcf2}

.include lna_pins.inc

* SOURCE, LOAD AND INJECTION
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac 0.5 180
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50
ii1p 0 c1p dc 0 ac 0
ii1n 0 c1n dc 0 ac 0 180
ii2p 0 c2p dc 0 ac 0
ii2n 0 c2n dc 0 ac 0 180

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* STAGE 1, THEN STAGE 2
* CF nominal is 20.5 fF in stage 1 and 10.6 fF in stage 2; each is swept from
* -100 % to +200 % in steps of 10 % while the other pair stays nominal.
foreach stage 1 2
  if $stage = 1
    let cf = 20.5e-15
  else
    let cf = 10.6e-15
  end
  let k = 0
  while k <= 30
    let dcv = cf*(-1 + 0.1*k)
    alterparam dcf1 = 0
    alterparam dcf2 = 0
    alterparam dcf{$stage} = $&dcv
    reset
    set step = $&k

    * forward, from the RF source
    alter @vsp[acmag] = 0.5
    alter @vsn[acmag] = 0.5
    alter @ii{$stage}p[acmag] = 0
    alter @ii{$stage}n[acmag] = 0
    ac lin 119 1e9 60e9
    let dcf = real(frequency)*0 + dcv
    let vbp = v(b{$stage}p)
    let vbn = v(b{$stage}n)
    let ibp = i(vpb{$stage}p)
    let ibn = i(vpb{$stage}n)
    wrdata neut{$stage}_fwd_{$step}.txt dcf vbp vbn ibp ibn

    * reverse, from the collectors
    alter @vsp[acmag] = 0
    alter @vsn[acmag] = 0
    alter @ii{$stage}p[acmag] = 1
    alter @ii{$stage}n[acmag] = 1
    ac lin 119 1e9 60e9
    let dcf = real(frequency)*0 + dcv
    let vbp = v(b{$stage}p)
    let vbn = v(b{$stage}n)
    wrdata neut{$stage}_rev_{$step}.txt dcf vbp vbn
    alter @ii{$stage}p[acmag] = 0
    alter @ii{$stage}n[acmag] = 0
    let k = k + 1
  end
end
.endc
.end
