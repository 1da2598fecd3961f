lna mixed-mode S-parameters, both coil loss forms
.include ../design/lna_core.spice
.include ../design/lna.spice
.param cform=1

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna form={cform}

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

* TWO-RESISTOR FORM
sp lin 199 1e9 100e9
wrdata sparam_two.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* SERIES-ONLY FORM
alterparam cform=0
reset
sp lin 199 1e9 100e9
wrdata sparam_series.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
