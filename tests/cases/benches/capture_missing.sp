* ======================================================================
* capture_missing.sp    stand-in flip-flops, the LTCFF without an A6 net
* ======================================================================
* The cells of capture_latches.sp with every node at 10 fF, except that
* the LTCFF's secondary node is named A6X.

.subckt store n open target vdd
cn n 0 10f
bn 0 n i = 1m * v(open)/v(vdd) * (v(target) - v(n))
+ + 1u * (1 - v(open)/v(vdd)) * (v(vdd) * (0.5 + 0.5*tanh(40*(v(n)/v(vdd) - 0.5))) - v(n))
.ends

.subckt ltcff_neg_1 CLK D Q VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
bdb   db   0 v = v(vdd) - v(d)
ba6b  a6b  0 v = v(vdd) - v(a6x)
xa3 a3  clk  db  vdd store
xa6 a6x clkb a3  vdd store
xq  q   clkb a6b vdd store
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
bdb   db   0 v = v(vdd) - v(d)
ba6b  a6b  0 v = v(vdd) - v(a6)
xa3 a3 clk  db  vdd store
xa6 a6 clkb a3  vdd store
xq  q  clkb a6b vdd store
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
bdb   db   0 v = v(vdd) - v(d)
bmbb  mbb  0 v = v(vdd) - v(mb)
xm  m  clk  db  vdd store
xmb mb clk  d   vdd store
xs  s  clkb mb  vdd store
xsb sb clkb mbb vdd store
bq  q  0 v = v(vdd) - v(sb)
.ends
