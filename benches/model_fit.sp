lna transistors for the model fit
* The model bench fills in the @...@ fields and runs this deck once a corner.
.include @HEADER@
.include @NETLIST@
.include @ROOT@/design/lna.spice
.param a1=0 a2=0

* DUT
xdut inp inn outp outn vcc 0 iref en trim0 trim1 trim2 lna

.include @ROOT@/benches/lna_pins.inc
.include @ROOT@/benches/lna_nodeset.inc

* PORTS
* 50 ohm a side, noiseless. In the two-tone runs each input port carries the 27 GHz tone
* and a source in series with it the 28 GHz tone; a1 and a2 are differential EMFs.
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
wrdata fit_sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4

* NOISE
noise v(outp,outn) v1 lin 161 20e9 36e9
setplot noise1
wrdata fit_noise.txt onoise_spectrum

* TWO TONES
* 0.5 ns to settle, then 1 ns in which every tone and product has whole periods.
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
  wrdata fit_tt_{$level}.txt vp vout
  let k = k + 1
end
.endc
.end
