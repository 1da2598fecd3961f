lna Verilog-A model, gain and compression across the channel
* make model-sweep fills in the @...@ fields from the last model bench run.
.include @CARD@
.param amp=0 ftone=28e9

* DUT
ndut inp inn outp outn 0 lnafit

* SOURCE AND LOAD
* amp is the differential EMF, as in the p1db bench.
vsp sp 0 dc 0 sin(0 {amp/2} {ftone})
vsn sn 0 dc 0 sin(0 {-amp/2} {ftone})
rsp sp inp 50
rsn sn inn 50
rlp outp 0 50
rln outn 0 50

.options method=gear
.control
set wr_vecnames
set wr_singlescale
option numdgt=10
save sp sn outp outn

* FREQUENCY AND DRIVE
setplot const
let j = 0
foreach fr @FREQS@
  alterparam ftone = $fr
  let k = 0
  foreach a @SWEEP@
    alterparam amp = $a
    reset
    tran 0.5p 1.2n 0 0.5p
    let vs = v(sp) - v(sn)
    let vout = v(outp) - v(outn)
    set fi = $&const.j
    set level = $&const.k
    wrdata sweep_{$fi}_{$level}.txt vs vout
    let const.k = const.k + 1
  end
  let const.j = const.j + 1
end
.endc
.end
