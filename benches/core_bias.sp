lna_core bias, the drawn core with dc stand-ins for its coils, loads and bias block
.include ../design/lna_stage1.spice
.include ../design/lna_stage2.spice
.include ../design/lna_replica.spice
.include ../design/lna_core.spice
.option method=gear reltol=1e-4

* SUPPLY
vdd vcc 0 {vdd}

* DUT
xdut b1p b1n ct1 c1p c1n e1p e1n b2p b2n c2p c2n e2p e2n ir1 ir2 0 lna_core

* INPUT COIL
* The shunt coil joins both stage-1 bases to the centre tap; the stage-2 bases are fed
* only through Rb2 inside the core.
rl1p b1p ct1 1
rl1n b1n ct1 1

* COLLECTOR LOADS
* 100 ohm of rppd a side stands in for the tank and output coils and their feeds.
vm1p vcc l1p 0
xr1p l1p c1p 0 rppd w=4e-6 l=1.3e-6 b=0
vm1n vcc l1n 0
xr1n l1n c1n 0 rppd w=4e-6 l=1.3e-6 b=0
vm2p vcc l2p 0
xr2p l2p c2p 0 rppd w=4e-6 l=1.3e-6 b=0
vm2n vcc l2n 0
xr2n l2n c2n 0 rppd w=4e-6 l=1.3e-6 b=0

* EMITTER COILS
re1p e1p 0 0.6
re1n e1n 0 0.6
re2p e2p 0 1.2
re2n e2n 0 1.2

* BIAS BLOCK
* The mirror outputs at their nominal currents, each through 1 kohm of output path.
iir1 vcc s1 96u
rir1 s1 ir1 1k
iir2 vcc s2 256u
rir2 s2 ir2 1k

.control
set num_threads=1
op
let i_stage1_ma = (i(vm1p) + i(vm1n))*1e3
let i_stage2_ma = (i(vm2p) + i(vm2n))*1e3
let i_split1_pct = (i(vm1p)/i(vm1n) - 1)*100
let i_split2_pct = (i(vm2p)/i(vm2n) - 1)*100
let v_c1_v = v(c1p)
let v_c2_v = v(c2p)
echo "i_stage1_ma = $&i_stage1_ma"
echo "i_stage2_ma = $&i_stage2_ma"
echo "i_split1_pct = $&i_split1_pct"
echo "i_split2_pct = $&i_split2_pct"
echo "v_c1_v = $&v_c1_v"
echo "v_c2_v = $&v_c2_v"
if i_stage1_ma < 0.1
  echo "error: stage 1 is off"
  quit 1
end
if i_stage2_ma < 0.1
  echo "error: stage 2 is off"
  quit 1
end
quit 0
.endc
.end
