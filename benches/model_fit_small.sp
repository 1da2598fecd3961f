lna transistors for the model's small-signal check
* The model bench fills in the @...@ fields and runs this deck once a corner.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/lna.spice
.param cform=1

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna form={cform}

.include @ROOT@/benches/lna_pins.inc
.include @ROOT@/benches/lna_nodeset.inc

* PORTS
* 50 ohm a side, noiseless
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* FITTED FORM
* The two-resistor coil form, as in the large-signal fit.
sp lin 161 20e9 36e9
wrdata fit_sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
noise v(outp,outn) v1 lin 161 20e9 36e9
setplot noise1
wrdata fit_noise.txt onoise_spectrum

* HELD-OUT FORM
* The series-only coil form, which the fit never sees. Both forms hold Q 15 at 28 GHz.
alterparam cform = 0
reset
sp lin 161 20e9 36e9
wrdata check_sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
