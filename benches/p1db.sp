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

.options method=gear
.control
set wr_vecnames
set wr_singlescale
option numdgt=8
save sp sn outp outn xdut.c1p xdut.c1n xdut.e1p xdut.e1n xdut.c2p xdut.c2n xdut.e2p xdut.e2n xdut.ir1 xdut.ir2
+ xdut.b1p xdut.b1n xdut.b2p xdut.b2n

* DRIVE SWEEP
* 16 levels from -40 to -10 dBm available, 2 dB apart, each from idle.
* Under drive the stage-2 base and current move for 2 to 4 ns (make p1db-settle),
* so from -28 dBm up each record is 4 ns. Below that the bias does not move and 1.2 ns does.
let k = 0
while k < 16
  let pav = 1e-3*10^((-40 + 2*k)/10)
  let a = sqrt(800*pav)
  alterparam amp = $&a
  reset
  if k < 6
    tran 0.5p 1.2n 0 0.5p
  else
    tran 0.5p 4n 0 0.5p
  end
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
  wrdata p1db_{$level}.txt vs vout vce1p vce1n vce2p vce2n vcer1 vcer2 vcb1p vcb1n vcb2p vcb2n
  let k = k + 1
end
.endc
.end
