coil quality factor at 28 GHz
.param lhalf=150p kc=0.5
xlf a b ct coil l={lhalf} k={kc} form=0
xls a2 b2 ct2 coil l={lhalf} k={kc} form=1
rct ct 0 1e9
rct2 ct2 0 1e9
i1 0 a dc 0 ac 1
i1b 0 b dc 0 ac -1
i2 0 a2 dc 0 ac 1
i2b 0 b2 dc 0 ac -1
rb b 0 1e9
rb2 b2 0 1e9
.control
ac lin 1 28e9 28e9
let z1 = (v(a)-v(b))/2
let z2 = (v(a2)-v(b2))/2
let q_series = imag(z1)/real(z1)
let q_two = imag(z2)/real(z2)
print q_series q_two
.endc
.end
