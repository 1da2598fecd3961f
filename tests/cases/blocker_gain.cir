behavioural amplifier whose gain drops by half in a burst and recovers with tau
* The gain is 10 (20 dB) times 1 - 0.5 x, where x is 1 from ton to toff and
* exp(-(t - toff)/tau) after it, so it is within 0.5 dB of 20 dB from
* tau ln(0.5/(1 - 10^-0.025)) after the burst. vce peaks at 1.2 V in the burst.
.param fprobe=27e9 fblock=28e9 ton=6n toff=27n tedge=1n tau=10n
.param aprobe=8.944e-3 ablock=0.2828

* SOURCE
vramp ramp 0 pwl(0 0 {ton} 0 {ton+tedge} 1 {toff-tedge} 1 {toff} 0)
benv env 0 v=0.5-0.5*cos(pi*v(ramp))
bsp sp 0 v={aprobe/2}*sin(2*pi*{fprobe}*time) + {ablock/2}*v(env)*sin(2*pi*{fblock}*time)
bsn sn 0 v={-aprobe/2}*sin(2*pi*{fprobe}*time) - {ablock/2}*v(env)*sin(2*pi*{fblock}*time)

* AMPLIFIER
bx x 0 v=time > {toff} ? exp(-(time-{toff})/{tau}) : (time > {ton} ? 1 : 0)
bop outp 0 v=10*(1-0.5*v(x))*v(sp)/2
bon outn 0 v=10*(1-0.5*v(x))*v(sn)/2
bce ce 0 v=1+0.2*v(env)*sin(2*pi*{fblock}*time)
bcb cb 0 v=0.3-0.4*v(env)

.control
set wr_vecnames
set wr_singlescale
option numdgt=8
tran 1p 107n 0 1p
let vs = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let envelope = v(env)
let vce2p = v(ce)
let vcb2p = v(cb)
let fprobe = 0*time + 27e9
let fblock = 0*time + 28e9
let ton = 0*time + 6e-9
let toff = 0*time + 27e-9
let tstop = 0*time + 107e-9
wrdata blocker.txt vs vout envelope vce2p vcb2p fprobe fblock ton toff tstop
.endc
.end
