two-port whose output turns negative near 30 GHz in common mode alone, kicked into its aimed ends
.param rneg=-200 ltank=0.2n f1=30e9
.param ctank={1/((6.283185307*f1)^2*ltank)}
.param ksign=1 rmid=1g
.param rsrc=50 lsrc=1f rload=50 acin=0 acout=0
.param ril=1g lai=1p ric=1g cai=1f rol=1g lao=1p roc=1g cao=1f

* TWO-PORT
* As the differential tank, with the negative branch from the output's centre tap to ground. The
* tap's 10 ohm across the output damps the differential mode, and rneg is cancelled by 100 ohm except
* near f1, where the tank in series with it opens, so the output is negative near f1 in common mode
* alone.
rcp inp outp 2k
rcn inn outn 2k
cip inp 0 0.1p
cin inn 0 0.1p
rip inp 0 500
rin inn 0 500
cop outp 0 0.2p
con outn 0 0.2p
rop outp 0 1k
ron outn 0 1k
rtp outp tap 5
rtn outn tap 5
rneg tap 0 {rneg}
rnotch tap xnotch 100
lnotch xnotch 0 {ltank}
cnotch xnotch 0 {ctank}

* TERMINATIONS
rsp inp xsp {rsrc}
lsp xsp 0 {lsrc}
rsn inn xsn {rsrc}
lsn xsn 0 {lsrc}
rlp outp 0 {rload}
rln outn 0 {rload}

* AIMED BRANCHES
* In two halves, with the midpoints grounded by rmid in common mode.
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
iacinp 0 inp dc 0 ac {acin}
iacinn 0 inn dc 0 ac {ksign*acin}
iacoutp 0 outp dc 0 ac {acout}
iacoutn 0 outn dc 0 ac {ksign*acout}

* KICK
ikp 0 outp pwl(0 0 100p 0 102p 1m 104p 0)
ikn 0 outn pwl(0 0 100p 0 102p {ksign*1m} 104p 0)
ikref 0 kref pwl(0 0 100p 0 102p 1m 104p 0)
rkref kref 0 1

.options method=trap
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10
set aimlo = 10e9
set aimhi = 50e9
set aimsign = 1
.include BENCHES/kick_aim.inc
* AIMED ENDS SET
if $aimnegative < 0.5
  alterparam rmid = 1m
  reset
  tran 0.2p 1.2n 0 0.2p
  let ikick = v(kref)
  let vd_out = v(outp) - v(outn)
  let vc_out = (v(outp) + v(outn))/2
  let vc_in = (v(inp) + v(inn))/2
  let tstop = 0*time + 1.2e-9
  let faim = 0*time + {$aimplot}.faim
  let xin = 0*time + {$aimplot}.xin/2
  let xout = 0*time + {$aimplot}.xout/2
  let gaim = 0*time + {$aimplot}.gaim
  wrdata kick_aim.txt ikick vd_out vc_out vc_in tstop faim xin xout gaim
end
.endc
.end
