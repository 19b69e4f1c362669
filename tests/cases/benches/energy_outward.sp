* ======================================================================
* energy_outward.sp    stand-in cells that push current out of pins
* ======================================================================
* Each stand-in draws a fixed current from VDD. The LTCFF and ULPFF
* stand-ins load CLK with a current that follows the bench's clock
* phases, drawn in while CLK is low and pushed out while it is high,
* with 50 ps ramps on the clock's edges. The ULPFF stand-in also pushes
* a steady current out of D. Q copies D.
*
*   cell     VDD current    CLK low, in    CLK high, out    D, out
*   ltcff    1 uA           2 uA           6 uA             none
*   ulpff    0.5 uA         5 uA           1 uA             2 uA
*   tgff     3 uA           none           none             none

.subckt ltcff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 1u
iclk CLK VSS pulse(-6u 2u 0.5n 50p 50p 0.95n 2n)
eq   q   VSS D VSS 1
rq   q   Q   1
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 0.5u
iclk CLK VSS pulse(-1u 5u 0.5n 50p 50p 0.95n 2n)
id   VSS D   2u
eq   q   VSS D VSS 1
rq   q   Q   1
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 3u
eq   q   VSS D VSS 1
rq   q   Q   1
.ends
