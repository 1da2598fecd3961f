lna_step input 1 dB compression at 28 GHz at every gain state
.include ../design/lna_step.spice
.param amp=0.01

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 gain0 gain1 gain2 gain3 lna_step

.include lna_pins.inc
.include step_pins.inc
.include lna_nodeset.inc

* SOURCE AND LOAD
* amp is the differential EMF, so the available power is amp^2/800.
vsp sp 0 dc 0 sin(0 {amp/2} 28e9)
vsn sn 0 dc 0 sin(0 {-amp/2} 28e9)
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50

* The default solver, since KLU loses the operating point of states 2 and 3 at ss_hot with
* code 7. At ss_hot with code 4 the figures agree within 2e-5 dB for the same CPU time.
.options method=gear
.control
set wr_vecnames
set wr_singlescale
* Twelve digits keep apart the last steps before a breakpoint, a few fs long.
option numdgt=12
save sp sn outp outn xdut.c1p xdut.c1n xdut.e1p xdut.e1n xdut.c2p xdut.c2n xdut.xs2.eap xdut.xs2.ean xdut.ir1 xdut.ir2
+ xdut.b1p xdut.b1n xdut.b2p xdut.b2n

* STATES AND DRIVE LEVELS
* One level far below compression, then up to six from -25 to -5 dBm, 4 dB apart, where the
* 1 dB point lies in every state and corner. State 0 compresses under -21 dBm at ff_cold with
* wcs passives. The lna bench steps 2 dB at 0.5 ps. Here the steps are 1 ps at reltol 1e-3, to
* keep the five states within the run time. Stage-2 vce is read at the fixed section, whose
* emitter sits lowest.
* Levels from -25 dBm up are 4 ns records, where the bias moves under drive (design review, L4).
* A state ends at the first level that is 1.05 dB or more under the gain of the lowest level,
* read from the fundamental of the last 20 periods as p1db_post.py reads it. The post script
* uses no level past that one, so the levels left out change no figure.
* A unit switched off lowers the gain and moves the 1 dB point up, so each state after the first
* starts at the highest level that read under 0.97 dB in the state before. The levels below it
* have less drive and lower vce. The post script refuses a bracket wider than 4 dB, which
* catches a state that compresses before its first level.
let jstart = 1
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
  let jlow = jstart
  let j = 0
  while j < 7
    let pdbm = -25 + 4*(j - 1)
    if j = 0
      let pdbm = -40
    end
    let pav = 1e-3*10^(pdbm/10)
    let a = sqrt(800*pav)
    alterparam amp = $&a
    reset
    option reltol=1e-3
    let trec = 4e-9
    if j = 0
      let trec = 1.2e-9
    end
    tran 1p $&trec 0 1p
    let vs = v(sp) - v(sn)
    let vout = v(outp) - v(outn)
    let vce1p = v(xdut.c1p) - v(xdut.e1p)
    let vce1n = v(xdut.c1n) - v(xdut.e1n)
    let vce2p = v(xdut.c2p) - v(xdut.xs2.eap)
    let vce2n = v(xdut.c2n) - v(xdut.xs2.ean)
    let vcer1 = v(xdut.ir1)
    let vcer2 = v(xdut.ir2)
    let vcb1p = v(xdut.c1p) - v(xdut.b1p)
    let vcb1n = v(xdut.c1n) - v(xdut.b1n)
    let vcb2p = v(xdut.c2p) - v(xdut.b2p)
    let vcb2n = v(xdut.c2n) - v(xdut.b2n)
    set level = $&j
    * the intended stop travels with the record
    let tstop = 0*time + trec
    wrdata p1db_s{$state}_{$level}.txt vs vout vce1p vce1n vce2p vce2n vcer1 vcer2 vcb1p vcb1n vcb2p vcb2n tstop

    * GAIN AT THIS LEVEL
    let n = length(time)
    let dt = time[1,n-1] - time[0,n-2]
    let tm = (time[1,n-1] + time[0,n-2])/2
    let ym = (vout[1,n-1] + vout[0,n-2])/2
    let w = dt*(tm ge (time[n-1] - 20/28e9))
    let re = mean(ym*cos(2*pi*28e9*tm)*w)
    let im = mean(ym*sin(2*pi*28e9*tm)*w)
    let gl = 20*log10(sqrt(re^2 + im^2)/(a*mean(w)))
    if j = 0
      set g0 = "$&gl"
    end
    let drop = $g0 - gl
    set last = $&drop
    destroy all
    if (j > 0) & ($last < 0.97)
      let jlow = j
    end
    if j = 0
      let j = jstart
    else
      let j = j + 1
    end
    if $last ge 1.05
      let j = 7
    end
  end
  let jstart = jlow
  let k = k + 1
end
.endc
.end
