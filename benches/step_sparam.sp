lna_step mixed-mode S-parameters from 10 MHz to 300 GHz at every gain state, all coil forms
.include ../design/lna_step.spice
.param cform=1 cscale=1 cemit=0
.csparam wire={cemit}

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 gain0 gain1 gain2 gain3 lna_step form={cform} cscale={cscale}

.include lna_pins.inc
.include step_pins.inc
.include lna_nodeset.inc

* EMITTER COIL WIRING
* cemit stands for the wire from the core to each emitter coil outside it, at the coil's hot
* end: Le1 and every stage-2 section coil.
xce1p xdut.me1p 0 cparasitic c={cemit}
xce1n xdut.me1n 0 cparasitic c={cemit}
xceap xdut.xs2.eap 0 cparasitic c={cemit}
xcean xdut.xs2.ean 0 cparasitic c={cemit}
xce0p xdut.xs2.e0p 0 cparasitic c={cemit}
xce0n xdut.xs2.e0n 0 cparasitic c={cemit}
xce1sp xdut.xs2.e1p 0 cparasitic c={cemit}
xce1sn xdut.xs2.e1n 0 cparasitic c={cemit}
xce2p xdut.xs2.e2p 0 cparasitic c={cemit}
xce2n xdut.xs2.e2n 0 cparasitic c={cemit}
xce3p xdut.xs2.e3p 0 cparasitic c={cemit}
xce3n xdut.xs2.e3n 0 cparasitic c={cemit}

* PORTS
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* FORMS AND STATES
* Every form in every state would double the CPU time of the variant, so the forms are split
* (design review, S4). With cemit at 0, state 0 runs every form and states 1 to 4 the
* two-resistor form. With cemit above 0, state 0 runs the series-only form and the capacitive
* form at twice its figures, and states 1 to 4 the latter. At ff_cold with code 7 the set with
* cemit at 0 takes 15 s of CPU and the set with 15 fF 10 s, against 15 s for the two loss forms
* in every state before.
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

  if wire = 0
    * two-resistor form, log sweep past 300 GHz with its fine sweeps, and the linear grid of 1 to 100 GHz
    alterparam cform = 1
    alterparam cscale = 1
    reset
    set run = state{$state}
    .include sparam_sweeps.inc
  else
    alterparam cform = 2
    alterparam cscale = 2
    reset
    set run = captwice_state{$state}
    .include sparam_sweeps.inc
  end

  if k = 0
    alterparam cform = 0
    alterparam cscale = 1
    reset
    set run = series_state0
    .include sparam_sweeps.inc
    if wire = 0
      alterparam cform = 2
      alterparam cscale = 0.5
      reset
      set run = caphalf_state0
      .include sparam_sweeps.inc
      alterparam cscale = 1
      reset
      set run = cap_state0
      .include sparam_sweeps.inc
      alterparam cscale = 2
      reset
      set run = captwice_state0
      .include sparam_sweeps.inc
    end
  end
  let k = k + 1
end
.endc
.end
