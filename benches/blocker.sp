lna probe gain through a 28 GHz blocker burst
.include ../design/lna_core.spice
.include ../design/lna.spice

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna

.include lna_pins.inc

* TIMING
* Set in the control block, which writes the same values into the record.
.param fprobe=27e9 fblock=28e9 ton=6n toff=27n tedge=1n

* SOURCE AND LOAD
* Probe -40 dBm and blocker -10 dBm available, each an EMF amplitude of sqrt(800 P).
* Every product of 27 and 28 GHz falls on a 1 GHz grid, so 1 ns windows part them exactly.
* The burst's edges are raised cosines, 1 ns long, so its spectrum stays within about 1 GHz of the
* carrier while the edge is still short against the bias network's settling.
.param aprobe={sqrt(800*1e-7)} ablock={sqrt(800*1e-4)}
vramp ramp 0 pwl(0 0 {ton} 0 {ton+tedge} 1 {toff-tedge} 1 {toff} 0)
benv env 0 v=0.5-0.5*cos(pi*v(ramp))
bsp sp 0 v={aprobe/2}*sin(2*pi*{fprobe}*time) + {ablock/2}*v(env)*sin(2*pi*{fblock}*time)
bsn sn 0 v={-aprobe/2}*sin(2*pi*{fprobe}*time) - {ablock/2}*v(env)*sin(2*pi*{fblock}*time)
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50

* The record is 100 times a p1db level, so it runs at reltol 1e-3 with KLU. At tt that reads
* the recovery within 0.03 ns of reltol 1e-4 in under half the time, but vce_max 34 mV low, so
* vce_max here is an indication and the p1db bench's steps are the ones to judge it by.
* Both are netlist options because reset restores the netlist's own.
.options method=gear reltol=1e-3 klu
.control
set wr_vecnames
set wr_singlescale
* Twelve digits keep apart the last steps before a breakpoint, a few fs long.
option numdgt=12
save sp sn outp outn env xdut.c1p xdut.c1n xdut.e1p xdut.e1n xdut.c2p xdut.c2n xdut.e2p xdut.e2n
+ xdut.b2p xdut.b2n

* BURST
* The probe settles for 2 ns and is read from 2 to 6 ns. The burst rises from 6 to 7 ns, holds,
* and falls from 26 to 27 ns, so it lasts 20 ns between its half-amplitude points. The record
* runs 55 ns past the burst's end, so the post script reads a recovery up to the row's 50 ns
* and a little beyond; a later one reads as never recovered and fails the row. A 1 ps ceiling
* keeps 37 points in each probe period.
set fprobe = 27e9
set fblock = 28e9
set ton = 6e-9
set toff = 27e-9
set tstop = 82e-9
alterparam fprobe = $fprobe
alterparam fblock = $fblock
alterparam ton = $ton
alterparam toff = $toff
reset
tran 1p $tstop 0 1p
let vs = v(sp) - v(sn)
let vout = v(outp) - v(outn)
let envelope = v(env)
let vce1p = v(xdut.c1p) - v(xdut.e1p)
let vce1n = v(xdut.c1n) - v(xdut.e1n)
let vce2p = v(xdut.c2p) - v(xdut.e2p)
let vce2n = v(xdut.c2n) - v(xdut.e2n)
let vcb2p = v(xdut.c2p) - v(xdut.b2p)
let vcb2n = v(xdut.c2n) - v(xdut.b2n)

* Timing and tones travel with the record as constant columns.
let fprobe = 0*time + $fprobe
let fblock = 0*time + $fblock
let ton = 0*time + $ton
let toff = 0*time + $toff
let tstop = 0*time + $tstop
wrdata blocker.txt vs vout envelope vce1p vce1n vce2p vce2n vcb2p vcb2n fprobe fblock ton toff tstop
.endc
.end
