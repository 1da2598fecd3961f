matched 3 dB pad at 85 C, 100 ohm differential, source at 290 K
.param tsource=16.85
.param z0=100 loss=2
.param kv={sqrt(loss)}
.param rseries={z0*(kv-1)/(kv+1)}
.param rshunt={2*z0*kv/(kv*kv-1)}
.temp 85

* SOURCE
* An instance temp= is misread by ngspice, so the source is held at tsource by dtemp from .temp.
vs sp sn dc 0 ac 1
rsp sp inp {z0/2} dtemp={tsource-85}
rsn sn inn {z0/2} dtemp={tsource-85}

* BALANCED T PAD
r1p inp midp {rseries/2}
r1n inn midn {rseries/2}
r2p midp 0 {rshunt/2}
r2n midn 0 {rshunt/2}
r3p midp outp {rseries/2}
r3n midn outn {rseries/2}

* LOAD
rl outp outn {z0} noisy=0

.noise v(outp,outn) vs lin 3 27e9 29e9

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
run
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
