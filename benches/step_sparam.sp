lna_step mixed-mode S-parameters from 10 MHz to 300 GHz at every gain state, both coil loss forms
.include ../design/lna_step.spice
.param cform=1

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 gain0 gain1 gain2 gain3 lna_step form={cform}

.include lna_pins.inc
.include step_pins.inc
.include lna_nodeset.inc

* PORTS
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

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

  * two-resistor form, log sweep past 300 GHz with its fine sweeps, and the linear grid of 1 to 100 GHz
  alterparam cform = 1
  reset
  set run = state{$state}
  .include sparam_sweeps.inc

  * series-only form
  alterparam cform = 0
  reset
  set run = series_state{$state}
  .include sparam_sweeps.inc
  let k = k + 1
end
.endc
.end
