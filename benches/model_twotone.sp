lna Verilog-A model, two tones at 27.8 and 28.2 GHz
* make model-twotone fills in the @...@ fields from the last model bench run.
.include @CARD@
.param a1=0

* DUT
ndut inp inn outp outn 0 lnafit

* SOURCE AND LOAD
* a1 is the differential EMF of each tone.
vsp sp 0 dc 0 sin(0 {a1/2} 27.8e9)
vxp inp sp2 dc 0 sin(0 {a1/2} 28.2e9)
rsp sp sp2 50
vsn sn 0 dc 0 sin(0 {-a1/2} 27.8e9)
vxn inn sn2 dc 0 sin(0 {-a1/2} 28.2e9)
rsn sn sn2 50
rlp outp 0 50
rln outn 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale
option numdgt=10
save inp inn outp outn

* DRIVE SWEEP
* 0.5 ns to settle, then 5 ns in which every tone and product has whole periods.
setplot const
let k = 0
foreach a @DRIVES@
  alterparam a1 = $a
  reset
  tran 0.5p 5.5n 0 0.5p
  let vp = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  set level = $&const.k
  wrdata twotone_{$level}.txt vp vout
  let const.k = const.k + 1
end
.endc
.end
