tanh amplifier at 28 GHz, one level whose record stops at 2 ns of its intended 4 ns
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

* LEVELS
* -40 dBm on its whole 1.2 ns record, then -16 and -10 dBm meant for 4 ns. The -16 dBm
* level stops at 2 ns, as a run that ended early would leave it.
foreach pav_dbm -40 -16 -10
  let level = sqrt(8*100*1e-3*10^($pav_dbm/10))
  alterparam amp = $&level
  reset
  let trec = 4e-9
  let tend = 4e-9
  if $pav_dbm = -40
    let trec = 1.2e-9
    let tend = 1.2e-9
  end
  if $pav_dbm = -16
    let tend = 2e-9
  end
  tran 0.5p $&tend 0 0.5p
  let vs = v(sp,sn)
  let vout = v(outp,outn)
  let vce_out = 1 + 0.1*v(outp)
  let tstop = 0*time + trec
  set name = level_{$pav_dbm}.txt
  wrdata $name vs vout vce_out tstop
  destroy all
end
.endc
.end
