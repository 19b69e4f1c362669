* ======================================================================
* capture_latches.sp    behavioural flip-flops with set node capacitances
* ======================================================================
* Each storage node is a capacitor that its input drives through 1 mS
* while its latch is open, and that a keeper of 1 uS pulls to the nearer
* rail while it holds. A short pulse flips a held node once it carries
* more than the node's capacitance times VDD/2, since the keeper's
* unstable point is VDD/2 and it returns only about 0.005 fC during the
* 15 ps pulse. Each node's capacitance is a parameter that the test sets,
* and Q of the LTCFF and ULPFF also carries the bench's 2 fF load. The
* keepers take about 10 ns to settle a pulse that flips nothing, so the
* test runs these cells at a 200 ns period.

.subckt store n open target vdd cap=10f
cn n 0 {cap}
bn 0 n i = 1m * v(open)/v(vdd) * (v(target) - v(n))
+ + 1u * (1 - v(open)/v(vdd)) * (v(vdd) * (0.5 + 0.5*tanh(40*(v(n)/v(vdd) - 0.5))) - v(n))
.ends

* ----------------------------------------------------------------------
* LTCFF and ULPFF: A3 = !D while CLK is high, A6 = A3 and Q = !A6 while
* CLK is low
* ----------------------------------------------------------------------

.subckt ltcff_neg_1 CLK D Q VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
bdb   db   0 v = v(vdd) - v(d)
ba6b  a6b  0 v = v(vdd) - v(a6)
xa3 a3 clk  db  vdd store cap={ltcff_a3}
xa6 a6 clkb a3  vdd store cap={ltcff_a6}
xq  q  clkb a6b vdd store cap={ltcff_q}
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
bdb   db   0 v = v(vdd) - v(d)
ba6b  a6b  0 v = v(vdd) - v(a6)
xa3 a3 clk  db  vdd store cap={ulpff_a3}
xa6 a6 clkb a3  vdd store cap={ulpff_a6}
xq  q  clkb a6b vdd store cap={ulpff_q}
.ends

* ----------------------------------------------------------------------
* TGFF: M = !D and MB = D while CLK is high, S = MB and SB = !MB while
* CLK is low, and Q = !SB always
* ----------------------------------------------------------------------

.subckt tgff_neg_1 CLK D Q VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
bdb   db   0 v = v(vdd) - v(d)
bmbb  mbb  0 v = v(vdd) - v(mb)
xm  m  clk  db  vdd store cap={tgff_m}
xmb mb clk  d   vdd store cap={tgff_mb}
xs  s  clkb mb  vdd store cap={tgff_s}
xsb sb clkb mbb vdd store cap={tgff_sb}
bq  q  0 v = v(vdd) - v(sb)
.ends
