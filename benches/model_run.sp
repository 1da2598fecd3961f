lna Verilog-A model
* The model bench fills in the @...@ fields. No kit device, so no kit header.
.include @CARD@
.param a1=0 a2=0

* DUT
ndut inp inn outp outn 0 lnafit

* PORTS
* As in the transistor deck. The single-tone sweep drives the 28 GHz source alone.
v1 p1 0 dc 0 ac 1 portnum 1 z0 50 sin(0 {a1/2} 27e9)
vx1 inp p1 dc 0 sin(0 {a2/2} 28e9)
v2 p2 0 dc 0 ac 1 portnum 2 z0 50 sin(0 {-a1/2} 27e9)
vx2 inn p2 dc 0 sin(0 {-a2/2} 28e9)
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

.options method=gear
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

* TWO TONES
save inp inn outp outn
setplot const
let k = 0
foreach a @DRIVES@
  alterparam a1 = $a
  alterparam a2 = $a
  reset
  tran 0.5p 1.5n 0 0.5p
  let vp = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  set level = $&k
  wrdata model_tt_{$level}.txt vp vout
  let k = k + 1
end

* DRIVE SWEEP
alterparam a1 = 0
setplot const
let k = 0
foreach a @SWEEP@
  alterparam a2 = $a
  reset
  tran 0.5p 1.2n 0 0.5p
  let vp = v(inp) - v(inn)
  let vout = v(outp) - v(outn)
  let tstop = 0*time + 1.2e-9
  set level = $&k
  wrdata model_p1db_{$level}.txt vp vout tstop
  let k = k + 1
end
.endc
.end
