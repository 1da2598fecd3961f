lna highest input at 28 GHz with en low that keeps every junction within its limits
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

* The default solver, since KLU lost the en-low operating point at ss_hot
* (clean-clone CI run of revision 9c308f2), and both read the same levels.
.options method=gear
.control
set wr_vecnames
set wr_singlescale
* Twelve digits keep apart the last steps before a breakpoint, a few fs long.
option numdgt=12

* EN LOW
alterparam enable=0

* JUNCTIONS
* Both pairs are read at the core ports, which are their units' own terminals, since the
* extraction holds no wire resistance. The replicas have their emitters on gnd and their
* collectors at ir1 and ir2, and their bases are read on the extracted nets xrep_rb1 and
* xrep_rb2. The 48 dummy units have every terminal on gnd and are not read. Nor are the MOS
* devices of the bias block, since the limits are npn13G2's and the input reaches that block
* only through ir1 and ir2.
save sp sn xdut.c1p xdut.c1n xdut.e1p xdut.e1n xdut.b1p xdut.b1n xdut.c2p xdut.c2n xdut.e2p xdut.e2n
+ xdut.b2p xdut.b2n xdut.ir1 xdut.ir2 xdut.xcore.xrep_rb1 xdut.xcore.xrep_rb2

* LEVELS
* Bisection in available power between a floor of -10 dBm and a top of +10 dBm, three levels
* from 0 dBm, the stretch row's level, so the bracket is 2.5 dB. The top is run only where every
* level of the bisection is within the limits, and the floor only where every one is over. The
* top lies 10 dB over the stretch row, and at every corner a junction passes its limit at or
* under it. With en low there is no bias to settle. The source starts at full swing, which
* overshoots vce in the first 0.5 ns, and the stage-1 base settles as its series capacitor
* charges, so each record is 1.5 ns, where every junction reads within 1 mV of a 4 ns record at
* +5 and +7.5 dBm at tt. Each record carries its intended stop, tstop, and the post script
* refuses a shorter one.
let top = 10
let floor = -10
let nbisect = 3
let trec = 1.5e-9
let lo = floor
let hi = top
let pin = 0
let within = 0
let over = 0
let bad = vector(1)
let step = 0
let phase = 1
let k = 0
while phase < 3
  let pav = 1e-3*10^(pin/10)
  let a = sqrt(800*pav)
  alterparam amp = $&a
  reset
  tran 0.5p $&trec 0 0.5p
  let vs = v(sp) - v(sn)
  let vce1p = v(xdut.c1p) - v(xdut.e1p)
  let vce1n = v(xdut.c1n) - v(xdut.e1n)
  let vce2p = v(xdut.c2p) - v(xdut.e2p)
  let vce2n = v(xdut.c2n) - v(xdut.e2n)
  let vcer1 = v(xdut.ir1)
  let vcer2 = v(xdut.ir2)
  let vber1 = v(xdut.xcore.xrep_rb1)
  let vber2 = v(xdut.xcore.xrep_rb2)
  let vbcr1 = v(xdut.xcore.xrep_rb1) - v(xdut.ir1)
  let vbcr2 = v(xdut.xcore.xrep_rb2) - v(xdut.ir2)
  let vbe1p = v(xdut.b1p) - v(xdut.e1p)
  let vbe1n = v(xdut.b1n) - v(xdut.e1n)
  let vbe2p = v(xdut.b2p) - v(xdut.e2p)
  let vbe2n = v(xdut.b2n) - v(xdut.e2n)
  let vbc1p = v(xdut.b1p) - v(xdut.c1p)
  let vbc1n = v(xdut.b1n) - v(xdut.c1n)
  let vbc2p = v(xdut.b2p) - v(xdut.c2p)
  let vbc2n = v(xdut.b2n) - v(xdut.c2n)
  let tstop = 0*time + trec
  set level = $&k
  wrdata off_input_{$level}.txt vs vce1p vce1n vce2p vce2n vcer1 vcer2 vbe1p vbe1n vbe2p vbe2n vber1 vber2
+ vbc1p vbc1n vbc2p vbc2n vbcr1 vbcr2 tstop

  * WITHIN THE LIMITS
  let vce = max(max(vecmax(vce1p), vecmax(vce1n)), max(vecmax(vce2p), vecmax(vce2n)))
  let vce = max(vce, max(vecmax(vcer1), vecmax(vcer2)))
  let vbe = max(max(vecmax(abs(vbe1p)), vecmax(abs(vbe1n))), max(vecmax(abs(vbe2p)), vecmax(abs(vbe2n))))
  let vbe = max(vbe, max(vecmax(abs(vber1)), vecmax(abs(vber2))))
  let vbc = max(max(vecmax(abs(vbc1p)), vecmax(abs(vbc1n))), max(vecmax(abs(vbc2p)), vecmax(abs(vbc2n))))
  let vbc = max(vbc, max(vecmax(abs(vbcr1)), vecmax(abs(vbcr2))))
  let bad[0] = (vce gt 1.5) | (vbe gt 1.6) | (vbc gt 5.1)
  echo off_input: $&pin dBm available, vce $&vce V, abs vbe $&vbe V, abs vbc $&vbc V, over the limits $&bad
  destroy all

  * NEXT LEVEL
  if bad = 1
    let over = 1
    let hi = pin
  else
    let within = 1
    let lo = pin
  end
  if phase = 2
    let phase = 3
  end
  if phase = 1
    let step = step + 1
    let pin = (lo + hi)/2
    if step ge nbisect
      let phase = 3
      if over = 0
        let pin = top
        let phase = 2
      end
      if within = 0
        let pin = floor
        let phase = 2
      end
    end
  end
  let k = k + 1
end
.endc
.end
