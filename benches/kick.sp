lna ringing after a current kick at the stage-1 collectors and stage-2 bases
.include ../design/lna_core.spice
.include ../design/lna.spice
.param cform=1 ksign=1

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna form={cform}

.include lna_pins.inc

* TERMINATIONS
rsp inp 0 50
rsn inn 0 50
rlp outp 0 50
rln outn 0 50

* KICK
* A 4 ps triangle of 1 mA into each node; ksign=-1 turns the n side round for
* differential mode, ksign=1 kicks common mode.
ik1p 0 xdut.c1p pwl(0 0 100p 0 102p 1m 104p 0)
ik1n 0 xdut.c1n pwl(0 0 100p 0 102p {ksign*1m} 104p 0)
ik2p 0 xdut.b2p pwl(0 0 100p 0 102p 1m 104p 0)
ik2n 0 xdut.b2n pwl(0 0 100p 0 102p {ksign*1m} 104p 0)
ikref 0 kref pwl(0 0 100p 0 102p 1m 104p 0)
rkref kref 0 1

.options method=gear
.control
set wr_vecnames
set wr_singlescale
option numdgt=10
save kref xdut.c1p xdut.c1n xdut.b2p xdut.b2n xdut.c2p xdut.c2n outp outn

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
.endc
.end
