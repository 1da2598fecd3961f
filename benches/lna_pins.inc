* SUPPLY AND BIAS PINS
* Supply from the corner, 10 uA drawn from iref, en at {enable} (1 high, 0 low) and trim code
* {code} (4 nominal), each pin driven through its own source resistance.
.param code=4 enable=1
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)} bit2={floor(code/4)}
vcc vcc 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
ven enx 0 {enable*vdd}
ren enx en 1k
vt0 t0x 0 {bit0*vdd}
rt0 t0x trim0 1k
vt1 t1x 0 {bit1*vdd}
rt1 t1x trim1 1k
vt2 t2x 0 {bit2*vdd}
rt2 t2x trim2 1k
