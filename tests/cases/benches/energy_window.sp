* ======================================================================
* energy_window.sp    stand-in cells with charge pulses at the window
* ======================================================================
* The clock_energy window runs from 4 ns to 44 ns. Besides 0.5 uA, the
* ULPFF stand-in draws four triangular pulses from VDD, 20 ps wide.
*
*   centre      charge    place
*   3.985 ns    40 fC     5 ps before the window opens
*   4.015 ns    10 fC     5 ps after the window opens
*   43.985 ns   20 fC     5 ps before the window closes
*   44.015 ns   80 fC     5 ps after the window closes
*
* The LTCFF and TGFF stand-ins draw 1 uA and 3 uA. Q copies D.

.subckt ltcff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 1u
eq   q   VSS D VSS 1
rq   q   Q   1
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
ivdd  VDD VSS 0.5u
ipeak VDD VSS pwl(0 0 3.975n 0 3.985n 4m 3.995n 0 4.005n 0 4.015n 1m 4.025n 0
+ 43.975n 0 43.985n 2m 43.995n 0 44.005n 0 44.015n 8m 44.025n 0)
eq    q   VSS D VSS 1
rq    q   Q   1
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
ivdd VDD VSS 3u
eq   q   VSS D VSS 1
rq   q   Q   1
.ends
