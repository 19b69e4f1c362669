* ======================================================================
* energy_known.sp    stand-in cells with known supply and pin loads
* ======================================================================
* Each stand-in draws a fixed current from VDD and loads CLK and D with
* resistors to VSS. Q copies D, driven from outside the cell's sources.
*
*   cell     VDD current    CLK resistor    D resistor
*   ltcff    1 uA           100 k           200 k
*   ulpff    0.5 uA         400 k           100 k
*   tgff     3 uA           50 k            300 k

.subckt ltcff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 1u
rclk CLK VSS 100k
rd   D   VSS 200k
eq   q   VSS D VSS 1
rq   q   Q   1
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 0.5u
rclk CLK VSS 400k
rd   D   VSS 100k
eq   q   VSS D VSS 1
rq   q   Q   1
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 3u
rclk CLK VSS 50k
rd   D   VSS 300k
eq   q   VSS D VSS 1
rq   q   Q   1
.ends
