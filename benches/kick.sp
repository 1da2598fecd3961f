lna ringing after a current kick at the stage-1 collectors and stage-2 bases, at the stage-1 bases, and at the outputs into aimed ends
.include ../design/lna_core.spice
.include ../design/lna.spice
.param cform=1 cscale=1 ksign=1 kbase=0 kout=0 rsrc=50 lsrc=1f rload=50 acin=0 acout=0
.param ril=1g lai=1p ric=1g cai=1f rol=1g lao=1p roc=1g cao=1f

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna form={cform} cscale={cscale}

.include lna_pins.inc
.include lna_nodeset.inc

* TERMINATIONS
* The input run ends each input in lsrc alone, a lossless source that resonates the input
* capacitance near 120 GHz, where the input resistance of stage 1 would turn negative.
rsp inp xsp {rsrc}
lsp xsp 0 {lsrc}
rsn inn xsn {rsrc}
lsn xsn 0 {lsrc}
rlp outp 0 {rload}
rln outn 0 {rload}

* AIMED BRANCHES
* A reactance across each port, an inductor or a capacitor, open (1 Gohm) outside the aimed run.
rail inp xail {ril}
lai xail inn {lai}
raic inp xaic {ric}
cai xaic inn {cai}
raol outp xaol {rol}
lao xaol outn {lao}
raoc outp xaoc {roc}
cao xaoc outn {cao}

* AC PROBES
iacin inn inp dc 0 ac {acin}
iacout outn outp dc 0 ac {acout}

* KICK
* A 4 ps triangle of 1 mA into each node; ksign=-1 turns the n side round for
* differential mode, ksign=1 kicks common mode. kbase=1 moves the kick to the stage-1 bases,
* kout=1 to the outputs.
ik1p 0 xdut.c1p pwl(0 0 100p 0 102p {(1-kbase-kout)*1m} 104p 0)
ik1n 0 xdut.c1n pwl(0 0 100p 0 102p {(1-kbase-kout)*ksign*1m} 104p 0)
ik2p 0 xdut.b2p pwl(0 0 100p 0 102p {(1-kbase-kout)*1m} 104p 0)
ik2n 0 xdut.b2n pwl(0 0 100p 0 102p {(1-kbase-kout)*ksign*1m} 104p 0)
ikbp 0 xdut.b1p pwl(0 0 100p 0 102p {kbase*1m} 104p 0)
ikbn 0 xdut.b1n pwl(0 0 100p 0 102p {kbase*ksign*1m} 104p 0)
ikop 0 outp pwl(0 0 100p 0 102p {kout*1m} 104p 0)
ikon 0 outn pwl(0 0 100p 0 102p {kout*ksign*1m} 104p 0)
ikref 0 kref pwl(0 0 100p 0 102p 1m 104p 0)
rkref kref 0 1

* The default solver, since KLU loses the operating point at ss_hot with codes 0 and 7.
* The figures at ss_hot with code 4 agree within 1e-6 dB, for 7 % more CPU time.
.options method=gear
.control
set wr_vecnames
set wr_singlescale
option numdgt=10
save kref inp inn xdut.b1p xdut.b1n xdut.c1p xdut.c1n xdut.b2p xdut.b2n xdut.c2p xdut.c2n outp outn

* BOTH MODES, TWO-RESISTOR AND CAPACITIVE COIL FORMS
foreach form 1 2
  foreach sign -1 1
    alterparam cform = $form
    alterparam ksign = $sign
    if $sign < 0
      set mode = dm
    else
      set mode = cm
    end
    reset
    tran 0.5p 2.1n 0 0.5p
    let ikick = v(kref)
    let vd_c1 = v(xdut.c1p) - v(xdut.c1n)
    let vc_c1 = (v(xdut.c1p) + v(xdut.c1n))/2
    let vd_b2 = v(xdut.b2p) - v(xdut.b2n)
    let vc_b2 = (v(xdut.b2p) + v(xdut.b2n))/2
    let vd_c2 = v(xdut.c2p) - v(xdut.c2n)
    let vc_c2 = (v(xdut.c2p) + v(xdut.c2n))/2
    let vd_out = v(outp) - v(outn)
    let vc_out = (v(outp) + v(outn))/2
    wrdata kick_{$mode}_{$form}.txt ikick vd_c1 vc_c1 vd_b2 vc_b2 vd_c2 vc_c2 vd_out vc_out
  end
end

* INPUT RESONATED, DIFFERENTIAL KICK AT THE STAGE-1 BASES
* Gear damps a 120 GHz ring by about 10 % a period at 0.5 ps steps, more than a slightly negative
* input resistance makes it grow, so this run integrates by trapezoids at 0.25 ps.
option method=trap
alterparam ksign = -1
alterparam kbase = 1
alterparam rsrc = 1m
alterparam lsrc = 13p
foreach form 1 0
  alterparam cform = $form
  reset
  tran 0.25p 2.1n 0 0.25p
  let ikick = v(kref)
  let vd_b1 = v(xdut.b1p) - v(xdut.b1n)
  let vd_c1 = v(xdut.c1p) - v(xdut.c1n)
  let vd_c2 = v(xdut.c2p) - v(xdut.c2n)
  let vd_in = v(inp) - v(inn)
  wrdata kick_in_{$form}.txt ikick vd_b1 vd_c1 vd_c2 vd_in
end

* AIMED ENDS, CAPACITIVE COIL FORM
* mu under 1 grows a ring only into lossless ends at the right phase, so both ports are ended in the
* reactances that kick_aim.inc finds on the circuit itself. Gear at 0.5 ps damps a 165 GHz ring by
* about 1.1 dB a period, and trapezoids at 0.25 ps still damp it: on the unmended circuit at ff_cold
* the ring fell by 28 dB/ns at 0.25 ps and grew by 4, 7 and 9 dB/ns at 0.125, 0.1 and 0.05 ps,
* against 9.6 dB/ns from the poles of its AC response.
* The coil capacitance is twice the kit cell's, the scale of least mu. At the cell's own figures no
* lossless ends give an output reflection over 1 at ff_cold (0.999 at codes 4 and 7), so no ring can
* grow there.
alterparam cform = 2
alterparam cscale = 2
alterparam kbase = 0
alterparam ksign = -1
set aimlo = 100e9
set aimhi = 300e9
set aimsign = -1
.include kick_aim.inc

* KICK INTO THE AIMED OUTPUTS
* The outputs are where the aimed reactance meets the port whose reflection passes 1. A kick at the
* stage-2 collectors grew 0.5 dB less. The 1.5 ns after the kick let a ring that grows by 6 dB/ns
* pass the kick's own response in the early window by about 6 dB. A negative input port leaves no
* aim and no record, so the post script stops on the missing file.
if $aimnegative < 0.5
  alterparam kout = 1
  reset
  set tstop = 1.6e-9
  tran 0.1p $tstop 0 0.1p
  let ikick = v(kref)
  let vd_c1 = v(xdut.c1p) - v(xdut.c1n)
  let vd_c2 = v(xdut.c2p) - v(xdut.c2n)
  let vd_out = v(outp) - v(outn)
  let vd_in = v(inp) - v(inn)
  let tstop = 0*time + $tstop
  let faim = 0*time + {$aimplot}.faim
  let xin = 0*time + {$aimplot}.xin
  let xout = 0*time + {$aimplot}.xout
  let gaim = 0*time + {$aimplot}.gaim
  wrdata kick_aim.txt ikick vd_c1 vd_c2 vd_out vd_in tstop faim xin xout gaim
end
.endc
.end
