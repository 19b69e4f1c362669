* ======================================================================
* capture_charge.sp    stand-in flip-flops whose held nodes are capacitors
* ======================================================================
* Every injected net is a 100 fF capacitor with 1 Tohm to VSS, so each
* pulse steps it by its charge over 100 fF, or over 102 fF on Q of the
* LTCFF and ULPFF with the bench's load. The TGFF's Q is held at 0 V.

.subckt ltcff_neg_1 CLK D Q VDD VSS
ca3 a3 VSS 100f
ra3 a3 VSS 1e12
ca6 a6 VSS 100f
ra6 a6 VSS 1e12
cq  Q  VSS 100f
rq  Q  VSS 1e12
.ends

.subckt ulpff_neg_1 CLK D Q VDD VSS
ca3 a3 VSS 100f
ra3 a3 VSS 1e12
ca6 a6 VSS 100f
ra6 a6 VSS 1e12
cq  Q  VSS 100f
rq  Q  VSS 1e12
.ends

.subckt tgff_neg_1 CLK D Q VDD VSS
cm  m  VSS 100f
rm  m  VSS 1e12
cmb mb VSS 100f
rmb mb VSS 1e12
cs  s  VSS 100f
rs  s  VSS 1e12
csb sb VSS 100f
rsb sb VSS 1e12
vq  Q  VSS 0
.ends
