tanh amplifier at 28 GHz, one transient for each drive level
.param amp=0.01 vsat=0.15 gain=5

* MATCHED SOURCE AND INPUT
vs sp sn dc 0 sin(0 {amp} 28e9)
rsp sp inp 50
rsn sn inn 50
rin inp inn 100
rinref inn 0 1e6

* OUTPUT INTO THE LOAD
bout outp outn v={gain*vsat*tanh(v(inp,inn)/vsat)}
rl outp outn 100
rlref outn 0 1e6

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
let step = 0
while step < 49
  let pav_dbm = -30 + 0.5*step
  let level = sqrt(8*100*1e-3*10^(pav_dbm/10))
  alterparam amp = $&level
  reset
  tran 0.5p 900p 0 0.7p
  let vs = v(sp,sn)
  let vout = v(outp,outn)
  let vce_out = 1 + 0.1*v(outp)
  let tstop = 0*time + 900p
  set name = tone_{$&step}.txt
  wrdata $name vs vout vce_out tstop
  let step = step + 1
end
.endc
.end
