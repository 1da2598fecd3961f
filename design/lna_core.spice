.subckt lna_core b1p b1n ct1 c1p c1n e1p e1n b2p b2n c2p c2n e2p e2n ir1 ir2 gnd
xs1 b1p b1n c1p c1n e1p e1n ct1 vb1 gnd lna_stage1
xs2 b2p b2n c2p c2n e2p e2n vb2 gnd lna_stage2
xrep ir1 ir2 vb1 vb2 gnd lna_replica
.ends lna_core
