lna transistors, input 1 dB compression for the model bench
* The model bench fills in the @...@ fields and runs this deck once for each drive level.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/lna.spice
.param amp=0

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna

.include @ROOT@/benches/lna_pins.inc
.include @ROOT@/benches/lna_nodeset.inc

* SOURCE AND LOAD
* amp is the differential EMF, as in the p1db bench.
vsp sp 0 dc 0 sin(0 {amp/2} 28e9)
vsn sn 0 dc 0 sin(0 {-amp/2} 28e9)
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50

* KLU, as in the p1db bench
.options method=gear klu
.control
set wr_vecnames
set wr_singlescale
* Twelve digits keep apart the last steps before a breakpoint, a few fs long.
option numdgt=12
save sp sn outp outn

* DRIVE SWEEP
* Records as in the p1db bench, 4 ns from -28 dBm up (EMF over 35.5 mV), where the bias moves under drive.
let k = @FIRST@
foreach a @DRIVES@
  alterparam amp = $a
  reset
  let emf = $a
  let trec = 4e-9
  if emf < 0.0355
    let trec = 1.2e-9
  end
  set trec = "$&trec"
  tran 0.5p $trec 0 0.5p
  let vs = v(sp) - v(sn)
  let vout = v(outp) - v(outn)
  * the intended stop travels with the record
  let tstop = 0*time + $trec
  set level = $&k
  wrdata fit_p1db_{$level}.txt vs vout tstop
  let k = k + 1
end
.endc
.end
