matched 3 dB differential pad with a narrow negative output resonance between log points
.param z0=100 loss=2 f0=171.8e9 qdip=300 rneg=-60
.param kv={sqrt(loss)}
.param rseries={z0*(kv-1)/(kv+1)}
.param rshunt={2*z0*kv/(kv*kv-1)}
.param ldip={qdip*abs(rneg)/(6.283185307*f0)}
.param cdip={1/((6.283185307*f0)^2*ldip)}

* PORTS
v1 inp 0 dc 0 ac 1 portnum=1 z0=50
v2 inn 0 dc 0 ac 1 portnum=2 z0=50
v3 outp 0 dc 0 ac 1 portnum=3 z0=50
v4 outn 0 dc 0 ac 1 portnum=4 z0=50

* BALANCED T PAD
r1p inp midp {rseries/2}
r1n inn midn {rseries/2}
r2 midp midn {rshunt}
r3p midp outp {rseries/2}
r3n midn outn {rseries/2}

* NEGATIVE SERIES RESONANCE ACROSS THE OUTPUT
* At f0, between the log points at 169.8 and 173.8 GHz, it puts rneg across the 100 ohm output, so
* abs(Sdd22) passes 1 over a fraction of a GHz.
rdip outp xd1 {rneg}
ldip xd1 xd2 {ldip}
cdip xd2 outn {cdip}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=10
set run = dip
.include BENCHES/sparam_sweeps.inc
.endc
.end
