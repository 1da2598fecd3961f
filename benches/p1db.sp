lna input 1 dB compression at 28 GHz
.include ../design/lna_core.spice
.include ../design/lna.spice
.param amp=0.01

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna

.include lna_pins.inc

* SOURCE AND LOAD
* amp is the differential EMF, so the available power is amp^2/800.
vsp sp 0 dc 0 sin(0 {amp/2} 28e9)
vsn sn 0 dc 0 sin(0 {-amp/2} 28e9)
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50

* KLU gives the same figures as the default solver in about 11 % less time (Runs outside CI).
.options method=gear klu
.control
set wr_vecnames
set wr_singlescale
* Twelve digits keep apart the last steps before a breakpoint, a few fs long.
option numdgt=12
save sp sn outp outn xdut.c1p xdut.c1n xdut.e1p xdut.e1n xdut.c2p xdut.c2n xdut.e2p xdut.e2n xdut.ir1 xdut.ir2
+ xdut.b1p xdut.b1n xdut.b2p xdut.b2n

* DRIVE LEVELS
* Levels sit on a grid from -40 to -2 dBm available, 2 dB apart, level k at -40 + 2k dBm, each
* from idle. Under drive the stage-2 base and current move for 2 to 4 ns (make p1db-settle),
* so from -28 dBm up each record is 4 ns. Below that the bias does not move and 1.2 ns does.
* The search runs the lowest level, then levels 2 dB apart from -16 dBm, up or down, until two
* neighbours bracket a 0.97 dB drop. IP1dB lies from -19.2 to -13.5 dBm over the corners and trim
* codes, so most runs need two or three levels there. Where the upper level's drop is under
* 1.03 dB the level above it runs too. The drop here is a mid-point sum over the last
* 20 periods, and p1db_post.py's differs from it by far less than 0.03 dB, so the post script
* finds the same 2 dB bracket as on the full grid, and every level below it that the search
* leaves out has less drive and lower vce. Then the search goes on up, 4 dB and then 2 dB
* apart, to the first level with a vce over 1.5 V, or to the top of the grid, for the
* absolute maximum input. Where no vce reaches 1.5 V by the top, the post script prints the
* top as a lower bound (pin_vce_limit_bound = 1).
* The top is -2 dBm. At the slow corners the stage-1 vce levels off under 1.5 V: 1.478 to
* 1.485 V at -2 dBm at every code, and at ss_cold with code 0 1.485 V at 0 dBm and 1.471 V at
* +4 dBm (Runs outside CI, top of the p1db grid). A higher top would add levels there and still
* end in a bound. A 4 dB step that would land one level under the top goes to the top instead,
* so a run that stays under 1.5 V up to it needs no more levels than with the top at -4 dBm,
* and one that passes it needs one more. fullgrid = 1 runs every level of the grid
* (make p1db-settle).
* Levels of the vce search are 2 ns records marked vceonly, and the post script reads no gain
* from them. Their highest vce comes in the first 1.2 ns, before the bias moves, and 2 ns read
* it within 0.2 mV of 4 ns at tt at all three codes (Runs outside CI, vce search on 2 ns records).
* Each record carries its intended stop, tstop, and the post script refuses a shorter one.
set fullgrid = 0
let kmax = 19
let kstart = 12
let drops = vector(kmax + 1)*0 - 1
let vces = vector(kmax + 1)*0 - 1
let lo = -1
let hi = -1
let vlo = -1
let vhi = -1
let top = 0
let g0 = vector(2)
let phase = 0
let k = 0
while phase < 3
  let pav = 1e-3*10^((-40 + 2*k)/10)
  let a = sqrt(800*pav)
  alterparam amp = $&a
  reset
  let trec = 4e-9
  if k < 6
    let trec = 1.2e-9
  end
  let vcerec = 0
  if phase = 2
    let trec = 2e-9
    let vcerec = 1
  end
  tran 0.5p $&trec 0 0.5p
  let vs = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  let vce1p = v(xdut.c1p) - v(xdut.e1p)
  let vce1n = v(xdut.c1n) - v(xdut.e1n)
  let vce2p = v(xdut.c2p) - v(xdut.e2p)
  let vce2n = v(xdut.c2n) - v(xdut.e2n)
  let vcer1 = v(xdut.ir1)
  let vcer2 = v(xdut.ir2)
  let vcb1p = v(xdut.c1p) - v(xdut.b1p)
  let vcb1n = v(xdut.c1n) - v(xdut.b1n)
  let vcb2p = v(xdut.c2p) - v(xdut.b2p)
  let vcb2n = v(xdut.c2n) - v(xdut.b2n)
  set level = $&k
  let tstop = 0*time + trec
  let vceonly = 0*time + vcerec
  wrdata p1db_{$level}.txt vs vout vce1p vce1n vce2p vce2n vcer1 vcer2 vcb1p vcb1n vcb2p vcb2n tstop vceonly

  * GAIN AND VCE AT THIS LEVEL
  let n = length(time)
  let dt = time[1,n-1] - time[0,n-2]
  let tm = (time[1,n-1] + time[0,n-2])/2
  let ym = (vout[1,n-1] + vout[0,n-2])/2
  let w = dt*(tm ge (time[n-1] - 20/28e9))
  let re = mean(ym*cos(2*pi*28e9*tm)*w)
  let im = mean(ym*sin(2*pi*28e9*tm)*w)
  let gl = 20*log10(sqrt(re^2 + im^2)/(a*mean(w)))
  let m1 = (vce1p + vce1n + abs(vce1p - vce1n))/2
  let m2 = (vce2p + vce2n + abs(vce2p - vce2n))/2
  let mr = (vcer1 + vcer2 + abs(vcer1 - vcer2))/2
  let vm = max(vecmax(m1), vecmax(m2))
  let vm = max(vm, vecmax(mr))
  if k = 0
    let g0[0] = gl
  end
  let drops[k] = g0[0] - gl
  let vces[k] = vm
  if k > top
    let top = k
  end
  destroy all

  * NEXT LEVEL
  let knext = -1
  if $fullgrid = 1
    let knext = k + 1
    if knext > kmax
      let phase = 3
    end
  end
  if ($fullgrid = 0) & (phase = 1)
    if (drops[k] ge 0.97) & ((hi < 0) | (k < hi))
      let hi = k
    end
    if (drops[k] < 0.97) & (k > lo)
      let lo = k
    end
    if hi < 0
      let knext = lo + 1
    end
    if (hi > 0) & (lo < 0)
      let knext = hi - 1
      if knext < 1
        let lo = 0
      end
    end
    if (hi > 0) & (lo ge 0) & (hi - lo = 1)
      let knext = hi + 1
      if knext > kmax
        let phase = 2
      end
      if phase = 1
        if (drops[hi] ge 1.03) | (vces[knext] ge 0)
          let phase = 2
        end
      end
    end
  end
  if ($fullgrid = 0) & (phase = 0)
    let knext = kstart
    let phase = 1
  end
  if ($fullgrid = 0) & (phase = 2)
    let vlo = -1
    let vhi = -1
    let j = 0
    while j le top
      if (vces[j] ge 0) & (vces[j] le 1.5)
        let vlo = j
      end
      if (vces[j] > 1.5) & (vhi < 0)
        let vhi = j
      end
      let j = j + 1
    end
    if vhi < 0
      let knext = top + 2
      if knext ge kmax - 1
        let knext = kmax
      end
      if vces[kmax] ge 0
        let phase = 3
      end
    end
    if (vhi ge 0) & (vhi - vlo > 2)
      let knext = vlo + 2
    end
    if (vhi ge 0) & (vhi - vlo = 2)
      let knext = vlo + 1
    end
    if (vhi ge 0) & (vhi - vlo = 1)
      let phase = 3
    end
  end
  if (knext > kmax) & (phase < 3)
    echo p1db search: no level left above $&k
    let phase = 3
  end
  let k = knext
end
.endc
.end
