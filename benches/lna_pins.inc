* SUPPLY AND BIAS PINS
* Supply from the corner, 10 uA drawn from iref, enable high and trim code 4,
* each pin driven through its own source resistance.
vcc vcc 0 {vdd}
iref iref 0 10u
rref iref 0 10meg
ven enx 0 {vdd}
ren enx en 1k
vt2 t2x 0 {vdd}
rt2 t2x trim2 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
