* clk_to_q    falling CLK to Q delay of the three flip-flops

* ======================================================================
* clk_to_q.sp    falling CLK to Q delay of the three flip-flops
* ======================================================================
* The clock period follows the supply as in the sweep, and the ramps are
* a fortieth of it. D changes in the middle of each high clock phase, a
* quarter period before the falling edge that takes it. Edges 0 and 1
* capture 0, edge 2 captures 1 and edge 3 captures 0 again, so Q rises
* after edge 2 and falls after edge 3. Each Q carries 1 fF.

.param period = {vdd > 1.05 ? 2n : vdd > 0.8 ? 4n : vdd > 0.625 ? 10n : vdd > 0.5 ? 40n : 100n}
.param ramp   = {period/40}
.csparam half      = {vdd/2}
.csparam span      = {period/2}
.csparam rise_edge = {2.25*period + ramp/2}
.csparam fall_edge = {3.25*period + ramp/2}

* ----------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vvss  vss  0 0
vclk  clk  0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})
vdata data 0 pwl(0 0 {2*period-ramp/2} 0 {2*period+ramp/2} {vdd} {3*period-ramp/2} {vdd} {3*period+ramp/2} 0)

* ----------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------

xltcff clk data q_ltcff vdd vss ltcff_neg_1
xulpff clk data q_ulpff vdd vss ulpff_neg_1
xtgff  clk data q_tgff  vdd vss tgff_neg_1
cq_ltcff q_ltcff 0 1f
cq_ulpff q_ulpff 0 1f
cq_tgff  q_tgff  0 1f

* ----------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------

.tran {ramp/20} {4*period} 0 {ramp/10}

* A crossing of Q counts only inside the low clock phase that follows
* its edge. Each crossing time starts at 0, which a failed measure leaves
* in place, so a cell that misses a capture prints no delay and the
* others still print theirs. The clock midpoints are those of the ideal
* ramp.
.control
run
let rise_end = rise_edge + span
let fall_end = fall_edge + span

let ltcff_q_rise = 0
let ltcff_q_fall = 0
let ulpff_q_rise = 0
let ulpff_q_fall = 0
let tgff_q_rise  = 0
let tgff_q_fall  = 0

meas tran ltcff_q_rise when v(q_ltcff)=$&half rise=1 from=$&rise_edge to=$&rise_end
meas tran ltcff_q_fall when v(q_ltcff)=$&half fall=1 from=$&fall_edge to=$&fall_end
meas tran ulpff_q_rise when v(q_ulpff)=$&half rise=1 from=$&rise_edge to=$&rise_end
meas tran ulpff_q_fall when v(q_ulpff)=$&half fall=1 from=$&fall_edge to=$&fall_end
meas tran tgff_q_rise  when v(q_tgff)=$&half  rise=1 from=$&rise_edge to=$&rise_end
meas tran tgff_q_fall  when v(q_tgff)=$&half  fall=1 from=$&fall_edge to=$&fall_end

* Mean of the rising and the falling Q, in ps
if (ltcff_q_rise gt 0) and (ltcff_q_fall gt 0)
  let ltcff_neg_1_ps = 0.5e12 * ((ltcff_q_rise - rise_edge) + (ltcff_q_fall - fall_edge))
  print ltcff_neg_1_ps
end
if (ulpff_q_rise gt 0) and (ulpff_q_fall gt 0)
  let ulpff_neg_1_ps = 0.5e12 * ((ulpff_q_rise - rise_edge) + (ulpff_q_fall - fall_edge))
  print ulpff_neg_1_ps
end
if (tgff_q_rise gt 0) and (tgff_q_fall gt 0)
  let tgff_neg_1_ps  = 0.5e12 * ((tgff_q_rise - rise_edge) + (tgff_q_fall - fall_edge))
  print tgff_neg_1_ps
end
.endc

.end
