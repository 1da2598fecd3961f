lna_step neutralization margins of stage 2 at every gain state, CF swept by added capacitance
.include step_neut_dut.inc

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* STATES, THEN CF
* CF moves by alter on the sweep capacitors, so the deck is parsed once a state.
* CF of stage 2 is 10.6 fF, swept from -100 % to +100 % in steps of 10 %, on to +200 % in steps
* of 20 % and to +400 % in steps of 40 % in each state. The over-neutralization onset moves out
* as the gain falls, past the sweep in state 4, where the post script reports the sweep's top
* as a bound.
let cf = 10.6e-15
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
  while j <= 40
    let dcv = cf*0.1*j
    alter cd2p = $&dcv
    alter cd2n = $&dcv
    set step = $&j

    * forward, from the RF source
    alter @vsp[acmag] = 0.5
    alter @vsn[acmag] = 0.5
    alter @ii2p[acmag] = 0
    alter @ii2n[acmag] = 0
    ac lin 60 1e9 60e9
    let dcf = real(frequency)*0 + dcv
    let vbp = v(b2p)
    let vbn = v(b2n)
    let ibp = i(vpb2p)
    let ibn = i(vpb2n)
    wrdata neut2s{$state}_fwd_{$step}.txt dcf vbp vbn ibp ibn

    * reverse, from the collectors
    alter @vsp[acmag] = 0
    alter @vsn[acmag] = 0
    alter @ii2p[acmag] = 1
    alter @ii2n[acmag] = 1
    ac lin 60 1e9 60e9
    let dcf = real(frequency)*0 + dcv
    let vbp = v(b2p)
    let vbn = v(b2n)
    wrdata neut2s{$state}_rev_{$step}.txt dcf vbp vbn
    alter @ii2p[acmag] = 0
    alter @ii2n[acmag] = 0
    destroy all
    let j = j + 1 + (j ge 10) + 2*(j ge 20)
  end
  let k = k + 1
end
.endc
.end
