coil differential quality factor at 28 GHz, all three coil forms
.param lhalf=150p kc=0.5

* DIFFERENTIAL COILS
* Equal and opposite currents into the ends, centre tap left open.
xls a1 b1 ct1 coil l={lhalf} k={kc} form=0
xlt a2 b2 ct2 coil l={lhalf} k={kc} form=1
xlc a5 b5 ct5 coil l={lhalf} k={kc} form=2
i1p 0 a1 dc 0 ac 1
i1n 0 b1 dc 0 ac 1 180
i2p 0 a2 dc 0 ac 1
i2n 0 b2 dc 0 ac 1 180
i5p 0 a5 dc 0 ac 1
i5n 0 b5 dc 0 ac 1 180
rct1 ct1 0 1g
rct2 ct2 0 1g
rct5 ct5 0 1g

* SINGLE-ENDED COILS
xes a3 0 coil_se l={lhalf} form=0
xet a4 0 coil_se l={lhalf} form=1
xec a6 0 coil_se l={lhalf} form=2
i3 0 a3 dc 0 ac 1
i4 0 a4 dc 0 ac 1
i6 0 a6 dc 0 ac 1

.control
ac lin 1 28e9 28e9
let zs = v(a1) - v(b1)
let zt = v(a2) - v(b2)
let zc = v(a5) - v(b5)
let q_series = imag(zs)/real(zs)
let q_two = imag(zt)/real(zt)
let q_cap = imag(zc)/real(zc)
let q_se_series = imag(v(a3))/real(v(a3))
let q_se_two = imag(v(a4))/real(v(a4))
let q_se_cap = imag(v(a6))/real(v(a6))
let l_diff_ph = imag(zs)/(2*pi*28e9)*1e12
let l_cap_ph = imag(zc)/(2*pi*28e9)*1e12
print q_series q_two q_cap q_se_series q_se_two q_se_cap l_diff_ph l_cap_ph
.endc
.end
