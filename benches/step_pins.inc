* GAIN-STEP PINS
* State k holds gain0 to gain(k-1) low, so k units a side of stage 2 are off. Each pin is
* driven through its own source resistance, as the trim pins are.
.param g0=1 g1=1 g2=1 g3=1
vg0 g0x 0 {g0*vdd}
rg0 g0x gain0 1k
vg1 g1x 0 {g1*vdd}
rg1 g1x gain1 1k
vg2 g2x 0 {g2*vdd}
rg2 g2x gain2 1k
vg3 g3x 0 {g3*vdd}
rg3 g3x gain3 1k
