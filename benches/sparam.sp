lna mixed-mode S-parameters from 10 MHz to 300 GHz, all coil forms
.include ../design/lna_core.spice
.include ../design/lna.spice
.param cform=1 cscale=1 cemit=0
.csparam cemit={cemit}

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna form={cform} cscale={cscale}

.include lna_pins.inc
.include lna_nodeset.inc

* EMITTER NODE LOAD
* cemit from each emitter coil's hot end to ground, for the stability runs alone. It stands for the
* wire from the core's emitter port to its coil, the coil's ground cage and its feed.
xcme1p xdut.me1p 0 cparasitic c={cemit}
xcme1n xdut.me1n 0 cparasitic c={cemit}
xcme2p xdut.me2p 0 cparasitic c={cemit}
xcme2n xdut.me2n 0 cparasitic c={cemit}

* PORTS
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* COIL FORMS
* Two-resistor, series-only, and the form with the kit inductor cell's capacitance at half, once
* and twice its figures (design review, P3). With cemit above 0, the series-only form and the
* capacitive form at twice its figures alone, the worst forms by corner and mode (design review,
* S5), in files of their own.
if cemit > 0
  alterparam cform=0
  reset
  set run = series_cemit
  .include sparam_sweeps.inc
  alterparam cform=2
  alterparam cscale=2
  reset
  set run = captwice_cemit
  .include sparam_sweeps.inc
else
  set run = two
  .include sparam_sweeps.inc
  alterparam cform=0
  reset
  set run = series
  .include sparam_sweeps.inc
  alterparam cform=2
  alterparam cscale=0.5
  reset
  set run = caphalf
  .include sparam_sweeps.inc
  alterparam cscale=1
  reset
  set run = cap
  .include sparam_sweeps.inc
  alterparam cscale=2
  reset
  set run = captwice
  .include sparam_sweeps.inc
end
.endc
.end
