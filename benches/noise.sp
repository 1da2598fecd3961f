lna noise figure at 28 GHz
.include ../design/lna_core.spice
.include ../design/lna.spice

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna

.include lna_pins.inc

* SOURCE AND LOAD
* Noise figure is defined with the source at 290 K, while the corner runs at its own
* temperature, so the source resistors are offset by dtemp and the load is noiseless.
vs sp sn dc 0 ac 1
rsp sp inp 50 dtemp={16.85-tcorner}
rsn sn inn 50 dtemp={16.85-tcorner}
rdc sn 0 1g noisy=0
rlp outp 0 50 noisy=0
rln outn 0 50 noisy=0

.control
set wr_vecnames
set wr_singlescale
option numdgt=10
noise v(outp,outn) vs lin 33 20e9 36e9
setplot noise1
wrdata noise.txt inoise_spectrum onoise_spectrum
.endc
.end
