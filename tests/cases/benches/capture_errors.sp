* ======================================================================
* capture_errors.sp    stand-in flip-flops with errors at set times
* ======================================================================
* Each checked net is the node of an ideal latch moved towards the wrong
* rail by an error fraction from a PWL source, and is driven as a voltage
* so that no injected charge moves it. The times assume a 200 ns period,
* so cycle k starts at 100 ns + k x 200 ns, its low window runs from
* 87.5 ns to 100 ns - 3 ps after that start and its high window from
* 187.5 ns to 200 ns - 3 ps.
*
*   cell    cycle  net  error                                   counted
*   LTCFF   1      A3   1, 387.0 to 387.6 ns, low window start   yes
*   LTCFF   3      Q    1, 787.0 to 787.49 ns, before the window no
*   LTCFF   5      A6   0.51 through the high window             yes
*   LTCFF   7      A6   0.49 through the high window             no
*   LTCFF   9      Q    1 through both windows                   once
*   LTCFF   11     A3   1 from 1 ps after the low window         no
*   LTCFF   12     A3   1 from 10 ps before the low window end   yes
*   ULPFF   6      A6   1, 1395 to 1396 ns, low window           yes
*   ULPFF   8      Q    1 mid high phase, outside the windows    no
*   TGFF    0      M    1 through the low window                 yes
*   TGFF    2      MB   1 through the low window                 yes
*   TGFF    4      S    1 through the high window                yes
*   TGFF    10     SB   1 through the high window                yes
*   TGFF    13     Q    1 through the low window                 yes
*   TGFF    15     Q    1 through the high window                yes
*
* The counts are 4, 1 and 6. The LTCFF and TGFF fail in cycle 1 or 0 at
* any charge, so their margins are 0, and the ULPFF holds at the bound.

.subckt store n open target vdd
cn n 0 10f
bn 0 n i = 1m * v(open)/v(vdd) * (v(target) - v(n))
+ + 1u * (1 - v(open)/v(vdd)) * (v(vdd) * (0.5 + 0.5*tanh(40*(v(n)/v(vdd) - 0.5))) - v(n))
.ends

* ----------------------------------------------------------------------
* LTCFF and ULPFF
* ----------------------------------------------------------------------

.subckt ltcff_neg_1 CLK D Q VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
bdb   db   0 v = v(vdd) - v(d)
ba6b  a6b  0 v = v(vdd) - v(a6i)
xa3 a3i clk  db  vdd store
xa6 a6i clkb a3i vdd store
xq  qi  clkb a6b vdd store
verr_a3 err_a3 0 pwl(0 0 386.99n 0 387.0n 1 387.6n 1 387.61n 0
+ 2399.9985n 0 2399.999n 1 2420n 1 2420.01n 0
+ 2599.98n 0 2599.99n 1 2620n 1 2620.01n 0)
verr_a6 err_a6 0 pwl(0 0 1279.99n 0 1280n 0.51 1299n 0.51 1299.01n 0
+ 1679.99n 0 1680n 0.49 1699n 0.49 1699.01n 0)
verr_q  err_q  0 pwl(0 0 786.99n 0 787.0n 1 787.49n 1 787.495n 0
+ 1980n 0 1980.01n 1 2099n 1 2099.01n 0)
ba3 a3 0 v = v(a3i) + v(err_a3) * (v(vdd) - 2*v(a3i))
ba6 a6 0 v = v(a6i) + v(err_a6) * (v(vdd) - 2*v(a6i))
bq  q  0 v = v(qi)  + v(err_q)  * (v(vdd) - 2*v(qi))
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
bdb   db   0 v = v(vdd) - v(d)
ba6b  a6b  0 v = v(vdd) - v(a6i)
xa3 a3i clk  db  vdd store
xa6 a6i clkb a3i vdd store
xq  qi  clkb a6b vdd store
verr_a6 err_a6 0 pwl(0 0 1394.99n 0 1395n 1 1396n 1 1396.01n 0)
verr_q  err_q  0 pwl(0 0 1819.99n 0 1820n 1 1860n 1 1860.01n 0)
ba3 a3 0 v = v(a3i)
ba6 a6 0 v = v(a6i) + v(err_a6) * (v(vdd) - 2*v(a6i))
bq  q  0 v = v(qi)  + v(err_q)  * (v(vdd) - 2*v(qi))
.ends

* ----------------------------------------------------------------------
* TGFF
* ----------------------------------------------------------------------

.subckt tgff_neg_1 CLK D Q VDD VSS
bclkb clkb 0 v = v(vdd) - v(clk)
bdb   db   0 v = v(vdd) - v(d)
bmbb  mbb  0 v = v(vdd) - v(mbi)
xm  mi  clk  db  vdd store
xmb mbi clk  d   vdd store
xs  si  clkb mbi vdd store
xsb sbi clkb mbb vdd store
verr_m  err_m  0 pwl(0 0 179.99n 0 180n 1 199n 1 199.01n 0)
verr_mb err_mb 0 pwl(0 0 579.99n 0 580n 1 599n 1 599.01n 0)
verr_s  err_s  0 pwl(0 0 1079.99n 0 1080n 1 1099n 1 1099.01n 0)
verr_sb err_sb 0 pwl(0 0 2279.99n 0 2280n 1 2299n 1 2299.01n 0)
verr_q  err_q  0 pwl(0 0 2779.99n 0 2780n 1 2799n 1 2799.01n 0
+ 3279.99n 0 3280n 1 3299n 1 3299.01n 0)
bm  m  0 v = v(mi)  + v(err_m)  * (v(vdd) - 2*v(mi))
bmb mb 0 v = v(mbi) + v(err_mb) * (v(vdd) - 2*v(mbi))
bs  s  0 v = v(si)  + v(err_s)  * (v(vdd) - 2*v(si))
bsb sb 0 v = v(sbi) + v(err_sb) * (v(vdd) - 2*v(sbi))
bq  q  0 v = v(vdd) - v(sbi) + v(err_q) * (2*v(sbi) - v(vdd))
.ends
