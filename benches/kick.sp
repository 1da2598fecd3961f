lna ringing after a current kick at the stage-1 collectors and stage-2 bases, and at the stage-1 bases
.include ../design/lna_core.spice
.include ../design/lna.spice
.param cform=1 ksign=1 kbase=0 rsrc=50 lsrc=1f

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna form={cform}

.include lna_pins.inc

* TERMINATIONS
* The input run ends each input in lsrc alone, a lossless source that resonates the input
* capacitance near 120 GHz, where the input resistance of stage 1 would turn negative.
rsp inp xsp {rsrc}
lsp xsp 0 {lsrc}
rsn inn xsn {rsrc}
lsn xsn 0 {lsrc}
rlp outp 0 50
rln outn 0 50

* KICK
* A 4 ps triangle of 1 mA into each node; ksign=-1 turns the n side round for
* differential mode, ksign=1 kicks common mode. kbase=1 moves the kick to the stage-1 bases.
ik1p 0 xdut.c1p pwl(0 0 100p 0 102p {(1-kbase)*1m} 104p 0)
ik1n 0 xdut.c1n pwl(0 0 100p 0 102p {(1-kbase)*ksign*1m} 104p 0)
ik2p 0 xdut.b2p pwl(0 0 100p 0 102p {(1-kbase)*1m} 104p 0)
ik2n 0 xdut.b2n pwl(0 0 100p 0 102p {(1-kbase)*ksign*1m} 104p 0)
ikbp 0 xdut.b1p pwl(0 0 100p 0 102p {kbase*1m} 104p 0)
ikbn 0 xdut.b1n pwl(0 0 100p 0 102p {kbase*ksign*1m} 104p 0)
ikref 0 kref pwl(0 0 100p 0 102p 1m 104p 0)
rkref kref 0 1

* KLU, as in the p1db bench
.options method=gear klu
.control
set wr_vecnames
set wr_singlescale
option numdgt=10
save kref inp inn xdut.b1p xdut.b1n xdut.c1p xdut.c1n xdut.b2p xdut.b2n xdut.c2p xdut.c2n outp outn

* BOTH MODES, BOTH COIL FORMS
foreach form 1 0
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
.endc
.end
