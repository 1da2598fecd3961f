parallel RLC tank kicked by a current pulse
.param rtank=1k
.param ltank=0.1n ctank=0.3p

* TANK
rt tank 0 {rtank}
lt tank 0 {ltank}
ct tank 0 {ctank}

* KICK
* The series 0 V source carries the kick's current for the record.
ik 0 kin pulse(0 1m 100p 2p 2p 6p 1)
vk kin tank 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.2p 1200p 0 0.5p
let ikick = i(vk)
let vtank = v(tank)
wrdata kick.txt ikick vtank
.endc
.end
