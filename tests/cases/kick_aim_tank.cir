differential two-port whose output tank turns negative near 30 GHz, kicked into its aimed ends
.param rneg=-400 ltank=0.2n f1=30e9
.param ctank={1/((6.283185307*f1)^2*ltank)}
.param rsrc=50 lsrc=1f rload=50 acin=0 acout=0
.param ril=1g lai=1p ric=1g cai=1f rol=1g lao=1p roc=1g cao=1f

* TWO-PORT
* Loss at both ports and weak transmission through rcp and rcn. Across the output, rneg is
* cancelled by 200 ohm except near f1, where the tank in series with it opens, so the output is
* negative near f1 alone and in differential mode alone.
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
rneg outp outn {rneg}
rnotch outp xnotch 200
lnotch xnotch outn {ltank}
cnotch xnotch outn {ctank}

* TERMINATIONS
rsp inp xsp {rsrc}
lsp xsp 0 {lsrc}
rsn inn xsn {rsrc}
lsn xsn 0 {lsrc}
rlp outp 0 {rload}
rln outn 0 {rload}

* AIMED BRANCHES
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
ikp 0 outp pwl(0 0 100p 0 102p 1m 104p 0)
ikn 0 outn pwl(0 0 100p 0 102p -1m 104p 0)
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
set aimsign = -1
.include BENCHES/kick_aim.inc
* AIMED ENDS SET
if $aimnegative < 0.5
  reset
  tran 0.2p 1.2n 0 0.2p
  let ikick = v(kref)
  let vd_out = v(outp) - v(outn)
  let vd_in = v(inp) - v(inn)
  let tstop = 0*time + 1.2e-9
  let faim = 0*time + {$aimplot}.faim
  let xin = 0*time + {$aimplot}.xin
  let xout = 0*time + {$aimplot}.xout
  let gaim = 0*time + {$aimplot}.gaim
  wrdata kick_aim.txt ikick vd_out vd_in tstop faim xin xout gaim
end
.endc
.end
