lna whole-circuit function from disable to a 28 GHz tone
.include ../design/lna_core.spice
.include ../design/lna.spice

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna

* SUPPLY AND BIAS PINS
vcc vcc 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
ven enx 0 pwl(0 0 100n 0 100.1n {vdd})
ren enx en 1k
.param code=4
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
vt0 t0x 0 {bit0*vdd}
rt0 t0x trim0 1k
vt1 t1x 0 {bit1*vdd}
rt1 t1x trim1 1k
vt2 t2x 0 {bit2*vdd}
rt2 t2x trim2 1k

* SOURCE AND LOAD
* The tone starts 1 us after enable at -40 dBm available (8.9 mV differential EMF).
vsp sp 0 dc 0 sin(0 4.472m 28e9 1.1u)
vsn sn 0 dc 0 sin(0 -4.472m 28e9 1.1u)
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50

* A tighter truncation tolerance keeps about 40 points a period in the tone,
* where the default left 9 and read the gain 5 dB low.
.options method=gear trtol=0.2
.control
set wr_vecnames
set wr_singlescale
* Twelve digits keep apart the last steps before a breakpoint, a few fs long.
option numdgt=12
save sp sn outp outn vcc vcc#branch xdut.xcore.vb1 xdut.xcore.vb2

* SETTLING, THEN TONE
* Steps stay large while the bias settles, and the source breakpoint at 1.1 us
* hands the step control to the tone.
tran 0.2p 1.102u 1.0u 1n
let supply = -v(vcc)*vcc#branch*1e3
meas tran p_mw avg supply from=1.0u to=1.1u

let vs = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let vb1 = v(xdut.xcore.vb1)
let vb2 = v(xdut.xcore.vb2)
wrdata function.txt vs vout vb1 vb2
.endc
.end
