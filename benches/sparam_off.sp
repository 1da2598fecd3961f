lna mixed-mode S-parameters from 10 MHz to 300 GHz with en low
.include ../design/lna_core.spice
.include ../design/lna.spice
.param cform=1 cscale=1

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna form={cform} cscale={cscale}

.include lna_pins.inc

* PORTS
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* EN LOW
alterparam enable=0
reset

* COIL FORMS
* Two-resistor, series-only, and the form with the kit inductor cell's capacitance at once its
* figures. The off state has no gain to turn a port negative, so the half and twice scales of
* the capacitive form are left to the sparam bench.
set run = off_two
.include sparam_sweeps.inc
alterparam cform=0
reset
set run = off_series
.include sparam_sweeps.inc
alterparam cform=2
alterparam cscale=1
reset
set run = off_cap
.include sparam_sweeps.inc
.endc
.end
