* ======================================================================
* a1_window.sp    stand-in cells with known A1 and Q waveforms
* ======================================================================
* The a1_toggle window runs from 4 ns to 36 ns. The ULPFF stand-in's A1
* crosses VDD/2 at 3.95 ns and 36.05 ns just outside it, and at 4.05 ns,
* 20.00 ns, 20.10 ns and 35.95 ns inside, which is four. The LTCFF
* stand-in's A1 crosses three times inside, and its Q dips below VDD/2
* once for 100 ps.

.subckt ulpff_neg_1 CLK D Q VDD VSS
va1 a1 VSS pwl(0 0 3.9n 0 3.95n 0.6 4.0n 1.2 4.04n 1.2 4.05n 0.6 4.06n 0
+ 19.95n 0 20.0n 0.6 20.05n 1.2 20.08n 1.2 20.1n 0.6 20.12n 0
+ 35.9n 0 35.95n 0.6 36.0n 1.2 36.04n 1.2 36.05n 0.6 36.1n 0)
vq q VSS 1.2
rq q Q 1
.ends

.subckt ltcff_neg_1 CLK D Q VDD VSS
va1 a1 VSS pwl(0 1.2 9.9n 1.2 10n 0.6 10.1n 0 11.9n 0 12n 0.6 12.1n 1.2
+ 29.9n 1.2 30n 0.6 30.1n 0)
vq q VSS pwl(0 1.2 20n 1.2 20.05n 0 20.15n 0 20.2n 1.2)
rq q Q 1
.ends
