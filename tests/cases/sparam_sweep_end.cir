differential pad whose loss falls with frequency, swept to 200 GHz
.param z0=100 loss=2 cbypass=10f
.param kv={sqrt(loss)}
.param rseries={z0*(kv-1)/(kv+1)}
.param rshunt={2*z0*kv/(kv*kv-1)}

* PORTS
v1 inp 0 dc 0 ac 1 portnum=1 z0=50
v2 inn 0 dc 0 ac 1 portnum=2 z0=50
v3 outp 0 dc 0 ac 1 portnum=3 z0=50
v4 outn 0 dc 0 ac 1 portnum=4 z0=50

* BALANCED T PAD
* A capacitor across each series arm bypasses it more as frequency rises, so the loss, and with
* it mu = loss of a matched pad, falls to the sweep's last point.
r1p inp midp {rseries/2}
c1p inp midp {cbypass}
r1n inn midn {rseries/2}
c1n inn midn {cbypass}
r2 midp midn {rshunt}
r3p midp outp {rseries/2}
c3p midp outp {cbypass}
r3n midn outn {rseries/2}
c3n midn outn {cbypass}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
sp dec 10 10e6 200e9
wrdata sp_wide.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 100 1e9 100e9
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
