lna_step noise figure at 28 GHz at every gain state
.include ../design/lna_step.spice

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 gain0 gain1 gain2 gain3 lna_step

.include lna_pins.inc
.include step_pins.inc
.include lna_nodeset.inc

* SOURCE AND LOAD
* Source resistors held at 290 K, load noiseless, as in the lna noise bench.
vs sp sn dc 0 ac 1
rsp sp inp 50 dtemp={16.85-tcorner}
rsn sn inn 50 dtemp={16.85-tcorner}
rdc sn 0 1g noisy=0
rlp outp 0 50 noisy=0
rln outn 0 50 noisy=0

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* STATES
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
  noise v(outp,outn) vs lin 5 27e9 29e9
  setplot noise1
  wrdata noise_state{$state}.txt inoise_spectrum onoise_spectrum
  destroy all
  let k = k + 1
end
.endc
.end
