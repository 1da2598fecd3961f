lna_step ringing in the 0 dB state after a kick at the outputs into aimed ends, differential and common mode
.include ../design/lna_step.spice
.param cform=2 cscale=2 ksign=-1 rsrc=50 lsrc=1f rload=50 acin=0 acout=0 rmid=1g
.param ril=1g lai=1p ric=1g cai=1f rol=1g lao=1p roc=1g cao=1f

* DUT
* Capacitive coil form at twice the kit cell's capacitance, the scale of least mu, as in lna's
* aimed run. The gain pins stay high, so all eight units a side are on.
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 gain0 gain1 gain2 gain3 lna_step form={cform} cscale={cscale}

.include lna_pins.inc
.include step_pins.inc
.include lna_nodeset.inc

* TERMINATIONS
* 50 ohm a side for the AC reading. The kick runs open them.
rsp inp xsp {rsrc}
lsp xsp 0 {lsrc}
rsn inn xsn {rsrc}
lsn xsn 0 {lsrc}
rlp outp 0 {rload}
rln outn 0 {rload}

* AIMED BRANCHES
* A reactance across each port, an inductor or a capacitor, open (1 Gohm) outside the aimed run.
* Each is built of two halves. rmid grounds the midpoints in the common-mode run, so that each
* side is ended to ground in half the branch, the reactance that kick_aim.inc finds for that mode.
rail1 inp xail1 {ril/2}
lai1 xail1 mi {lai/2}
lai2 mi xail2 {lai/2}
rail2 xail2 inn {ril/2}
raic1 inp xaic1 {ric/2}
cai1 xaic1 mi {2*cai}
cai2 mi xaic2 {2*cai}
raic2 xaic2 inn {ric/2}
rmi mi 0 {rmid}
raol1 outp xaol1 {rol/2}
lao1 xaol1 mo {lao/2}
lao2 mo xaol2 {lao/2}
raol2 xaol2 outn {rol/2}
raoc1 outp xaoc1 {roc/2}
cao1 xaoc1 mo {2*cao}
cao2 mo xaoc2 {2*cao}
raoc2 xaoc2 outn {roc/2}
rmo mo 0 {rmid}

* AC PROBES
* ksign=-1 drives the ports differentially, ksign=1 in common mode.
iacinp 0 inp dc 0 ac {acin}
iacinn 0 inn dc 0 ac {ksign*acin}
iacoutp 0 outp dc 0 ac {acout}
iacoutn 0 outn dc 0 ac {ksign*acout}

* KICK
* A 4 ps triangle of 1 mA into each output, the n side turned round by ksign.
ikop 0 outp pwl(0 0 100p 0 102p 1m 104p 0)
ikon 0 outn pwl(0 0 100p 0 102p {ksign*1m} 104p 0)
ikref 0 kref pwl(0 0 100p 0 102p 1m 104p 0)
rkref kref 0 1

* DEFAULT SOLVER
* KLU lost the operating point at ff_hot with code 0 (singular matrix, every stepping failed),
* where the default sparse solver converges.
.options method=trap
.control
set wr_vecnames
set wr_singlescale
option numdgt=10
save kref inp inn xdut.c1p xdut.c1n xdut.c2p xdut.c2n outp outn

* AIMED ENDS IN EACH MODE
* As lna's aimed run: the reactances that give the largest output reflection from 100 to 300 GHz,
* here in the mode kicked, and trapezoids at 0.1 ps, since gear damps the ring.
* The differential run leaves the common mode open, as lna's does. The common-mode run ends each
* side to ground, which ends the differential mode too, in twice the reactance across the port.
* The record holds both modes at each node, and the post script judges the worse.
* A negative input port in the mode leaves no aim and no record, so the post script stops on the
* missing file.
set aimlo = 100e9
set aimhi = 300e9
foreach sign -1 1
  if $sign < 0
    set mode = dm
  else
    set mode = cm
  end
  alterparam ksign = $sign
  alterparam rmid = 1g
  set aimsign = $sign
  .include kick_aim.inc
  if $aimnegative < 0.5
    if $sign > 0
      alterparam rmid = 1m
    end
    reset
    set tstop = 1.6e-9
    tran 0.1p $tstop 0 0.1p
    let ikick = v(kref)
    let vd_c1 = v(xdut.c1p) - v(xdut.c1n)
    let vd_c2 = v(xdut.c2p) - v(xdut.c2n)
    let vd_out = v(outp) - v(outn)
    let vd_in = v(inp) - v(inn)
    let vc_c1 = (v(xdut.c1p) + v(xdut.c1n))/2
    let vc_c2 = (v(xdut.c2p) + v(xdut.c2n))/2
    let vc_out = (v(outp) + v(outn))/2
    let vc_in = (v(inp) + v(inn))/2
    let tstop = 0*time + $tstop
    let faim = 0*time + {$aimplot}.faim
    let gaim = 0*time + {$aimplot}.gaim
    * reactance across the port in the differential run, from each side to ground in the common-mode run
    if $sign > 0
      let xin = 0*time + {$aimplot}.xin/2
      let xout = 0*time + {$aimplot}.xout/2
    else
      let xin = 0*time + {$aimplot}.xin
      let xout = 0*time + {$aimplot}.xout
    end
    wrdata kick_aim_{$mode}.txt ikick vd_c1 vd_c2 vd_out vd_in vc_c1 vc_c2 vc_out vc_in tstop faim xin xout gaim
  end
end
.endc
.end
