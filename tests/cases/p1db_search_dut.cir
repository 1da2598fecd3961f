.param amp=0.01 vsat=0.05 gain=6 kvce=2.5

* STAND-IN FOR XDUT
* A matched 100 ohm input, a tanh output stage and collector nodes that swing with the input,
* under the node names that the p1db bench saves, without the xdut prefix.
rinp inp 0 50
rinn inn 0 50
bop outp 0 v={gain*vsat*tanh(v(inp,inn)/vsat)/2}
bon outn 0 v={-gain*vsat*tanh(v(inp,inn)/vsat)/2}
bc1p c1p 0 v={1.0 + kvce*v(inp,inn)}
bc1n c1n 0 v={1.0 - kvce*v(inp,inn)}
bc2p c2p 0 v={1.0 + 0.5*kvce*v(inp,inn)}
bc2n c2n 0 v={1.0 - 0.5*kvce*v(inp,inn)}
bb1p b1p 0 v={0.9 + 0.1*v(inp,inn)}
bb1n b1n 0 v={0.9 - 0.1*v(inp,inn)}
bb2p b2p 0 v={0.9 + 0.1*v(inp,inn)}
bb2n b2n 0 v={0.9 - 0.1*v(inp,inn)}
ve1p e1p 0 0.1
ve1n e1n 0 0.1
ve2p e2p 0 0.1
ve2n e2n 0 0.1
vir1 ir1 0 0.8
vir2 ir2 0 0.8
