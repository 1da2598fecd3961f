lna_bias block bench with the replica and a dc stand-in of both stages

.include ../design/lna_bias.spice
.include ../design/lna_replica.spice

.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.option method=gear reltol=1e-4

* SUPPLY
* The supply ramps up with en low, so the run starts from power-up.
vdd vcc 0 pwl(0 0 50n {vdd})

* REFERENCE
vsref iref irefsrc 0
iref irefsrc 0 10u
rref irefsrc 0 10meg

* ENABLE AND TRIM
ven ensrc 0 pulse(0 {vdd} 200n 100p 100p 10u 20u)
ren ensrc en 1k
vt0 t0src 0 pulse(0 {vdd*bit0} 60n 100p 100p 10u 20u)
rt0 t0src trim0 1k
vt1 t1src 0 pulse(0 {vdd*bit1} 60n 100p 100p 10u 20u)
rt1 t1src trim1 1k
vt2 t2src 0 pulse(0 {vdd*bit2} 60n 100p 100p 10u 20u)
rt2 t2src trim2 1k

* BIAS AND REPLICA
xbias vcc 0 iref en trim0 trim1 trim2 ir1b ir2b lna_bias
vs1 ir1b ir1 0
vs2 ir2b ir2 0
xrep ir1 ir2 vb1 vb2 0 lna_replica

* STAGE 1 STAND-IN
* Both sides of each stage in the same Nx 1 units as the stage, collectors at vcc.
vc1 vcc c1 0
xrb1 vb1 b1 0 rsil w=0.5u l=6.1u b=0
xq101 c1 b1 0 0 npn13G2 Nx=1
xq102 c1 b1 0 0 npn13G2 Nx=1
xq103 c1 b1 0 0 npn13G2 Nx=1
xq104 c1 b1 0 0 npn13G2 Nx=1
xq105 c1 b1 0 0 npn13G2 Nx=1
xq106 c1 b1 0 0 npn13G2 Nx=1
xq107 c1 b1 0 0 npn13G2 Nx=1
xq108 c1 b1 0 0 npn13G2 Nx=1
xq109 c1 b1 0 0 npn13G2 Nx=1
xq110 c1 b1 0 0 npn13G2 Nx=1
xq111 c1 b1 0 0 npn13G2 Nx=1
xq112 c1 b1 0 0 npn13G2 Nx=1
xq113 c1 b1 0 0 npn13G2 Nx=1
xq114 c1 b1 0 0 npn13G2 Nx=1
xq115 c1 b1 0 0 npn13G2 Nx=1
xq116 c1 b1 0 0 npn13G2 Nx=1
xq117 c1 b1 0 0 npn13G2 Nx=1
xq118 c1 b1 0 0 npn13G2 Nx=1
xq119 c1 b1 0 0 npn13G2 Nx=1
xq120 c1 b1 0 0 npn13G2 Nx=1
xq121 c1 b1 0 0 npn13G2 Nx=1
xq122 c1 b1 0 0 npn13G2 Nx=1
xq123 c1 b1 0 0 npn13G2 Nx=1
xq124 c1 b1 0 0 npn13G2 Nx=1
xq125 c1 b1 0 0 npn13G2 Nx=1
xq126 c1 b1 0 0 npn13G2 Nx=1
xq127 c1 b1 0 0 npn13G2 Nx=1
xq128 c1 b1 0 0 npn13G2 Nx=1
xq129 c1 b1 0 0 npn13G2 Nx=1
xq130 c1 b1 0 0 npn13G2 Nx=1
xq131 c1 b1 0 0 npn13G2 Nx=1
xq132 c1 b1 0 0 npn13G2 Nx=1

* STAGE 2 STAND-IN
vc2 vcc c2 0
xrb2p vb2 b2p 0 rsil w=0.5u l=72.9u b=0
xrb2n vb2 b2n 0 rsil w=0.5u l=72.9u b=0
xq201 c2 b2p 0 0 npn13G2 Nx=1
xq202 c2 b2p 0 0 npn13G2 Nx=1
xq203 c2 b2p 0 0 npn13G2 Nx=1
xq204 c2 b2p 0 0 npn13G2 Nx=1
xq205 c2 b2p 0 0 npn13G2 Nx=1
xq206 c2 b2p 0 0 npn13G2 Nx=1
xq207 c2 b2p 0 0 npn13G2 Nx=1
xq208 c2 b2p 0 0 npn13G2 Nx=1
xq209 c2 b2n 0 0 npn13G2 Nx=1
xq210 c2 b2n 0 0 npn13G2 Nx=1
xq211 c2 b2n 0 0 npn13G2 Nx=1
xq212 c2 b2n 0 0 npn13G2 Nx=1
xq213 c2 b2n 0 0 npn13G2 Nx=1
xq214 c2 b2n 0 0 npn13G2 Nx=1
xq215 c2 b2n 0 0 npn13G2 Nx=1
xq216 c2 b2n 0 0 npn13G2 Nx=1

.control
set num_threads=1
save i(vdd) i(vc1) i(vc2) i(vs1) i(vs2) i(vsref) v(iref) v(ir1) v(ir2) v(vb1) v(vb2) v(en)
tran 1n 2u

* MEASURES
* A failed meas keeps its old value, so every figure starts at a marker and must come back changed.
let ten = 200n
foreach name ic1 ic2 ic1_late ic2_late is1 is2 isref ioff ion ic1_off ic2_off tlast1 tlast2
  let $name = 12345
end
meas tran ic1 avg i(vc1) from=1.95u to=2u
meas tran ic2 avg i(vc2) from=1.95u to=2u
meas tran ic1_late avg i(vc1) from=1.75u to=1.8u
meas tran ic2_late avg i(vc2) from=1.75u to=1.8u
meas tran is1 avg i(vs1) from=1.95u to=2u
meas tran is2 avg i(vs2) from=1.95u to=2u
meas tran isref avg i(vsref) from=1.95u to=2u
meas tran ioff avg i(vdd) from=150n to=195n
meas tran ion avg i(vdd) from=1.95u to=2u
meas tran ic1_off avg i(vc1) from=150n to=195n
meas tran ic2_off avg i(vc2) from=150n to=195n

* SETTLING
* Each time is the last crossing of the 1 % band, so the current stays inside after it.
let err1 = abs(i(vc1)/ic1 - 1)
let err2 = abs(i(vc2)/ic2 - 1)
meas tran tlast1 when err1=0.01 cross=last
meas tran tlast2 when err2=0.01 cross=last

* REPORT
let i_stage1_ma = ic1*1e3
let i_stage2_ma = ic2*1e3
let drift1_pct = (ic1/ic1_late - 1)*100
let drift2_pct = (ic2/ic2_late - 1)*100
let t_settle1_us = (tlast1 - ten)*1e6
let t_settle2_us = (tlast2 - ten)*1e6
let i_ir1_ua = is1*1e6
let i_ir2_ua = is2*1e6
let i_ref_ua = isref*1e6
let i_vdd_en0_ua = -ioff*1e6
let i_vdd_en1_ma = -ion*1e3
let i_stage1_en0_ua = ic1_off*1e6
let i_stage2_en0_ua = ic2_off*1e6
echo "i_stage1_ma = $&i_stage1_ma"
echo "i_stage2_ma = $&i_stage2_ma"
echo "t_settle1_us = $&t_settle1_us"
echo "t_settle2_us = $&t_settle2_us"
echo "drift1_pct = $&drift1_pct"
echo "drift2_pct = $&drift2_pct"
echo "i_ir1_ua = $&i_ir1_ua"
echo "i_ir2_ua = $&i_ir2_ua"
echo "i_ref_ua = $&i_ref_ua"
echo "i_vdd_en0_ua = $&i_vdd_en0_ua"
echo "i_vdd_en1_ma = $&i_vdd_en1_ma"
echo "i_stage1_en0_ua = $&i_stage1_en0_ua"
echo "i_stage2_en0_ua = $&i_stage2_en0_ua"

* CHECKS
let nfail = 0
foreach name ic1 ic2 ic1_late ic2_late is1 is2 isref ioff ion ic1_off ic2_off tlast1 tlast2
  if $name = 12345
    echo "error: measure $name found no event"
    let nfail = nfail + 1
  end
end
* An avg over a window outside the run returns 0 without an error.
foreach name ic1 ic2 ic1_late ic2_late is1 is2 isref ioff ion
  if abs($name) < 1e-7
    echo "error: measure $name is empty"
    let nfail = nfail + 1
  end
end
if nfail > 0
  quit 1
end
if tlast1 < ten
  echo "error: stage-1 current never came within 1 %"
  quit 1
end
if tlast2 < ten
  echo "error: stage-2 current never came within 1 %"
  quit 1
end
if ic1 < 1e-4
  echo "error: stage 1 is off at the end"
  quit 1
end
if ic2 < 1e-4
  echo "error: stage 2 is off at the end"
  quit 1
end
quit 0
.endc
.end
