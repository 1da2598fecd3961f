lna mixed-mode S-parameters from 10 MHz to 300 GHz, both coil loss forms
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

* SWEEPS
* A log sweep from 10 MHz past 300 GHz for stability, and the linear 0.5 GHz grid from 1 to
* 100 GHz that holds 26.5, 28 and 29.5 GHz. The post script takes the linear one in place of
* the log one over its span. The log sweep stops at its last point under its stop frequency,
* so it is asked for 303 GHz to reach 302 GHz.

* TWO-RESISTOR FORM
sp dec 100 10e6 303e9
wrdata sparam_two_wide.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 199 1e9 100e9
wrdata sparam_two.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* SERIES-ONLY FORM
alterparam cform=0
reset
sp dec 100 10e6 303e9
wrdata sparam_series_wide.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 199 1e9 100e9
wrdata sparam_series.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
