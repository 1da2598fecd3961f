lna_bias trim codes and enable settling with the replica and a dc stand-in of both stages

.include ../design/lna_bias.spice
.include ../design/lna_replica.spice

.param code=4 ramp=0
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
.option method=gear reltol=1e-4

* SUPPLY
* ramp=0 holds every source at its final value for the operating points. ramp=1 brings the
* supply up with en low and raises en at 200 ns, as in the bias bench.
vdd vcc 0 pwl(0 {vdd*(1-ramp)} 50n {vdd})

* REFERENCE
vsref iref irefsrc 0
iref irefsrc 0 10u
rref irefsrc 0 10meg

* ENABLE AND TRIM
ven ensrc 0 pulse({vdd*(1-ramp)} {vdd} 200n 100p 100p 10u 20u)
ren ensrc en 1k
vt0 t0src 0 pulse({vdd*bit0*(1-ramp)} {vdd*bit0} 60n 100p 100p 10u 20u)
rt0 t0src trim0 1k
vt1 t1src 0 pulse({vdd*bit1*(1-ramp)} {vdd*bit1} 60n 100p 100p 10u 20u)
rt1 t1src trim1 1k
vt2 t2src 0 pulse({vdd*bit2*(1-ramp)} {vdd*bit2} 60n 100p 100p 10u 20u)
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
set wr_vecnames
set wr_singlescale
* Twelve digits keep apart the last steps before a breakpoint, a few fs long.
option numdgt=12

* CODES
* Code 4 runs first, since every other code is held against it.
set err_max = 0
foreach k 4 0 1 2 3 5 6 7
  alterparam code = $k
  reset
  op
  let i1 = i(vc1)*1e3
  let i2 = i(vc2)*1e3
  let isup = -i(vdd)*1e3
  if i1 < 0.1
    echo "error: stage 1 is off at code $k"
    quit 1
  end
  if i2 < 0.1
    echo "error: stage 2 is off at code $k"
    quit 1
  end
  echo "i_stage1_ma_code$k = $&i1"
  echo "i_stage2_ma_code$k = $&i2"
  echo "i_vdd_ma_code$k = $&isup"
  if $k = 4
    set i1_code4 = $&i1
    set i2_code4 = $&i2
  end

  * STEP ERROR
  * Nominal is (28 + code)/32 of the code-4 current below code 4 and (12 + code)/16 from
  * code 4 up, in both stages.
  if $k < 4
    let nominal = (28 + $k)/32
  else
    let nominal = (12 + $k)/16
  end
  let err1 = abs(i1/$i1_code4/nominal - 1)*100
  let err2 = abs(i2/$i2_code4/nominal - 1)*100
  if err1 > $err_max
    set err_max = $&err1
  end
  if err2 > $err_max
    set err_max = $&err2
  end
end
echo "trim_error_pct = $err_max"

* SETTLING
* Each time is the last crossing of the 1 % band of the final current, after enable at 200 ns.
alterparam ramp = 1
set settle_max = 0
foreach k 0 4 7
  alterparam code = $k
  reset
  save i(vdd) i(vc1) i(vc2)
  tran 1n 2u
  let ic1 = 12345
  let ic2 = 12345
  let tlast1 = 12345
  let tlast2 = 12345
  meas tran ic1 avg i(vc1) from=1.95u to=2u
  meas tran ic2 avg i(vc2) from=1.95u to=2u
  let err1 = abs(i(vc1)/ic1 - 1)
  let err2 = abs(i(vc2)/ic2 - 1)
  meas tran tlast1 when err1=0.01 cross=last
  meas tran tlast2 when err2=0.01 cross=last
  if tlast1 = 12345
    echo "error: stage-1 current never crossed its 1 % band at code $k"
    quit 1
  end
  if tlast2 = 12345
    echo "error: stage-2 current never crossed its 1 % band at code $k"
    quit 1
  end
  let t1 = (tlast1 - 200n)*1e6
  let t2 = (tlast2 - 200n)*1e6
  echo "t_settle1_us_code$k = $&t1"
  echo "t_settle2_us_code$k = $&t2"
  if t1 > $settle_max
    set settle_max = $&t1
  end
  if t2 > $settle_max
    set settle_max = $&t2
  end
  let i_stage1 = i(vc1)
  let i_stage2 = i(vc2)
  wrdata trim_settle_code{$k}.txt i_stage1 i_stage2
end
echo "t_settle_max_us = $settle_max"
quit 0
.endc
.end
