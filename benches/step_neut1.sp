lna_step neutralization margins of stage 1 at every gain state, CF swept by added capacitance
.include step_neut_dut.inc

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* STATES, THEN CF
* CF moves by alter on the sweep capacitors, so the deck is parsed once a state.
* CF of stage 1 is 20.5 fF, swept from -100 % to +120 % in steps of 10 % in each state.
let cf = 20.5e-15
let k = 0
while k <= 4
  let v0 = k lt 1
  let v1 = k lt 2
  let v2 = k lt 3
  let v3 = k lt 4
  alterparam g0 = $&v0
  alterparam g1 = $&v1
  alterparam g2 = $&v2
  alterparam g3 = $&v3
  set state = $&k
  reset
  let j = -10
  while j <= 12
    let dcv = cf*0.1*j
    alter cd1p = $&dcv
    alter cd1n = $&dcv
    set step = $&j

    * forward, from the RF source
    alter @vsp[acmag] = 0.5
    alter @vsn[acmag] = 0.5
    alter @ii1p[acmag] = 0
    alter @ii1n[acmag] = 0
    ac lin 60 1e9 60e9
    let dcf = real(frequency)*0 + dcv
    let vbp = v(b1p)
    let vbn = v(b1n)
    let ibp = i(vpb1p)
    let ibn = i(vpb1n)
    wrdata neut1s{$state}_fwd_{$step}.txt dcf vbp vbn ibp ibn

    * reverse, from the collectors
    alter @vsp[acmag] = 0
    alter @vsn[acmag] = 0
    alter @ii1p[acmag] = 1
    alter @ii1n[acmag] = 1
    ac lin 60 1e9 60e9
    let dcf = real(frequency)*0 + dcv
    let vbp = v(b1p)
    let vbn = v(b1n)
    wrdata neut1s{$state}_rev_{$step}.txt dcf vbp vbn
    alter @ii1p[acmag] = 0
    alter @ii1n[acmag] = 0
    destroy all
    let j = j + 1
  end
  let k = k + 1
end
.endc
.end
