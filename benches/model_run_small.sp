lna Verilog-A model, small signal
* The model bench fills in the @...@ fields. No kit device, so no kit header.
.include @CARD@

* DUT
ndut inp inn outp outn 0 lnafit

* PORTS
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

.control
set wr_vecnames
set wr_singlescale
option numdgt=10

* S-PARAMETERS
sp lin 161 20e9 36e9
wrdata model_sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* NOISE
noise v(outp,outn) v1 lin 161 20e9 36e9
setplot noise1
wrdata model_noise.txt onoise_spectrum
.endc
.end
