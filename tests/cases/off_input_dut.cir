.param amp=0.01 enable=1 kc1=0.1 kc2=0.1 kb1=0.1 kb2=0.1 kbr=0.1

* STAND-IN FOR XDUT
* A matched 100 ohm input and junction nodes that swing in proportion to it, under the node names
* that the off_input bench saves, without the xdut prefix. With en high the collectors sit 1 V
* higher, so every level is over the vce limit unless the bench sets en low.
rinp inp 0 50
rinn inn 0 50
bc1p c1p 0 v={1.2 + enable + kc1*v(inp,inn)}
bc1n c1n 0 v={1.2 + enable - kc1*v(inp,inn)}
bb1p b1p 0 v={-0.2 + kb1*v(inp,inn)}
bb1n b1n 0 v={-0.2 - kb1*v(inp,inn)}
ve1p e1p 0 0
ve1n e1n 0 0
bc2p c2p 0 v={1.2 + enable + kc2*v(inp,inn)}
bc2n c2n 0 v={1.2 + enable - kc2*v(inp,inn)}
bb2p b2p 0 v={kb2*v(inp,inn)}
bb2n b2n 0 v={-kb2*v(inp,inn)}
ve2p e2p 0 0
ve2n e2n 0 0
xcore inp inn ir1 ir2 core

* REPLICAS
* Their bases are inner nets, read as xcore.xrep_rb1 and xcore.xrep_rb2.
.subckt core inp inn ir1 ir2
vir1 ir1 0 0
vir2 ir2 0 0
brb1 xrep_rb1 0 v={kbr*v(inp,inn)}
brb2 xrep_rb2 0 v={-0.5*kbr*v(inp,inn)}
.ends core
