* clock_energy    energy per clock cycle of the three flip-flops

* ======================================================================
* clock_energy.sp    energy per clock cycle of the three flip-flops
* ======================================================================
* Each cell runs in three copies, one for each data case, and every copy
* has its own VDD, clock and data sources. The energy of a copy is what
* its VDD source delivers over the 20 whole cycles from 4 ns to 44 ns,
* divided by 20, in fJ, plus what drivers of its clock and data pins
* spend. Each window starts and ends in the middle of a high clock phase
* with the same state stored. The 2 ns period of the 1.2 V supply is
* kept at every corner.
*
* Case d1 holds D = 1 and case d0 holds D = 0. Case a10 has 10% data
* activity. D rises a quarter period before the falling edge at 12.5 ns
* and falls a quarter period before the one at 32.5 ns, so in the window
* D and Q change twice and spend ten cycles at each value.
*
* The clock and data sources are ideal and would take back the charge
* that a pin returns as it falls. Each pin is therefore counted at what
* a CMOS driver on the copy's VDD spends on it, VDD times the charge
* that flows into the pin while that current is positive. Each Q
* carries 1 fF, charged from the cell's VDD.

.param period = 2n
.param ramp   = 50p
.csparam start  = {2*period}
.csparam stop   = {22*period}
.csparam cycles = 20

* ----------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------

.param rise_at = {6*period}
.param fall_at = {16*period}

vvss vss 0 0

vdd_ltcff_d1  vdd_ltcff_d1  0 {vdd}
vdd_ltcff_d0  vdd_ltcff_d0  0 {vdd}
vdd_ltcff_a10 vdd_ltcff_a10 0 {vdd}
vdd_ulpff_d1  vdd_ulpff_d1  0 {vdd}
vdd_ulpff_d0  vdd_ulpff_d0  0 {vdd}
vdd_ulpff_a10 vdd_ulpff_a10 0 {vdd}
vdd_tgff_d1   vdd_tgff_d1   0 {vdd}
vdd_tgff_d0   vdd_tgff_d0   0 {vdd}
vdd_tgff_a10  vdd_tgff_a10  0 {vdd}

vclk_ltcff_d1  clk_ltcff_d1  0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})
vclk_ltcff_d0  clk_ltcff_d0  0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})
vclk_ltcff_a10 clk_ltcff_a10 0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})
vclk_ulpff_d1  clk_ulpff_d1  0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})
vclk_ulpff_d0  clk_ulpff_d0  0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})
vclk_ulpff_a10 clk_ulpff_a10 0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})
vclk_tgff_d1   clk_tgff_d1   0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})
vclk_tgff_d0   clk_tgff_d0   0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})
vclk_tgff_a10  clk_tgff_a10  0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})

vd_ltcff_d1  d_ltcff_d1  0 {vdd}
vd_ltcff_d0  d_ltcff_d0  0 0
vd_ltcff_a10 d_ltcff_a10 0 pwl(0 0 {rise_at-ramp/2} 0 {rise_at+ramp/2} {vdd} {fall_at-ramp/2} {vdd} {fall_at+ramp/2} 0)
vd_ulpff_d1  d_ulpff_d1  0 {vdd}
vd_ulpff_d0  d_ulpff_d0  0 0
vd_ulpff_a10 d_ulpff_a10 0 pwl(0 0 {rise_at-ramp/2} 0 {rise_at+ramp/2} {vdd} {fall_at-ramp/2} {vdd} {fall_at+ramp/2} 0)
vd_tgff_d1   d_tgff_d1   0 {vdd}
vd_tgff_d0   d_tgff_d0   0 0
vd_tgff_a10  d_tgff_a10  0 pwl(0 0 {rise_at-ramp/2} 0 {rise_at+ramp/2} {vdd} {fall_at-ramp/2} {vdd} {fall_at+ramp/2} 0)

* ----------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------

xltcff_d1  clk_ltcff_d1  d_ltcff_d1  q_ltcff_d1  vdd_ltcff_d1  vss ltcff_neg_1
xltcff_d0  clk_ltcff_d0  d_ltcff_d0  q_ltcff_d0  vdd_ltcff_d0  vss ltcff_neg_1
xltcff_a10 clk_ltcff_a10 d_ltcff_a10 q_ltcff_a10 vdd_ltcff_a10 vss ltcff_neg_1
xulpff_d1  clk_ulpff_d1  d_ulpff_d1  q_ulpff_d1  vdd_ulpff_d1  vss ulpff_neg_1
xulpff_d0  clk_ulpff_d0  d_ulpff_d0  q_ulpff_d0  vdd_ulpff_d0  vss ulpff_neg_1
xulpff_a10 clk_ulpff_a10 d_ulpff_a10 q_ulpff_a10 vdd_ulpff_a10 vss ulpff_neg_1
xtgff_d1   clk_tgff_d1   d_tgff_d1   q_tgff_d1   vdd_tgff_d1   vss tgff_neg_1
xtgff_d0   clk_tgff_d0   d_tgff_d0   q_tgff_d0   vdd_tgff_d0   vss tgff_neg_1
xtgff_a10  clk_tgff_a10  d_tgff_a10  q_tgff_a10  vdd_tgff_a10  vss tgff_neg_1

cq_ltcff_d1  q_ltcff_d1  0 1f
cq_ltcff_d0  q_ltcff_d0  0 1f
cq_ltcff_a10 q_ltcff_a10 0 1f
cq_ulpff_d1  q_ulpff_d1  0 1f
cq_ulpff_d0  q_ulpff_d0  0 1f
cq_ulpff_a10 q_ulpff_a10 0 1f
cq_tgff_d1   q_tgff_d1   0 1f
cq_tgff_d0   q_tgff_d0   0 1f
cq_tgff_a10  q_tgff_a10  0 1f

* ----------------------------------------------------------------------
* Run and integrate
* ----------------------------------------------------------------------

* A 1 ps step holds every figure within 0.5% of a 0.5 ps run on the
* extracted cells at tt, 1.2 V and 25 C.
.tran 0.5p {22.5*period} 0 1p

* Each figure is printed only for copies that count, and each ratio
* only where both of its copies count.
.control
run
let half   = v(vdd_ltcff_d1)[0] / 2
let inside = (time ge start) and (time le stop)
let last   = length(time) - 1
let mask   = inside[1,last]

* Current into each clock and data pin
let clk_in_ltcff_d1   = -i(vclk_ltcff_d1)
let data_in_ltcff_d1  = -i(vd_ltcff_d1)
let clk_in_ltcff_d0   = -i(vclk_ltcff_d0)
let data_in_ltcff_d0  = -i(vd_ltcff_d0)
let clk_in_ltcff_a10  = -i(vclk_ltcff_a10)
let data_in_ltcff_a10 = -i(vd_ltcff_a10)
let clk_in_ulpff_d1   = -i(vclk_ulpff_d1)
let data_in_ulpff_d1  = -i(vd_ulpff_d1)
let clk_in_ulpff_d0   = -i(vclk_ulpff_d0)
let data_in_ulpff_d0  = -i(vd_ulpff_d0)
let clk_in_ulpff_a10  = -i(vclk_ulpff_a10)
let data_in_ulpff_a10 = -i(vd_ulpff_a10)
let clk_in_tgff_d1    = -i(vclk_tgff_d1)
let data_in_tgff_d1   = -i(vd_tgff_d1)
let clk_in_tgff_d0    = -i(vclk_tgff_d0)
let data_in_tgff_d0   = -i(vd_tgff_d0)
let clk_in_tgff_a10   = -i(vclk_tgff_a10)
let data_in_tgff_a10  = -i(vd_tgff_a10)

* Power from VDD and from drivers of the two pins
let p_ltcff_d1  = v(vdd_ltcff_d1)  * (-i(vdd_ltcff_d1)  + (clk_in_ltcff_d1  gt 0)*clk_in_ltcff_d1  + (data_in_ltcff_d1  gt 0)*data_in_ltcff_d1)
let p_ltcff_d0  = v(vdd_ltcff_d0)  * (-i(vdd_ltcff_d0)  + (clk_in_ltcff_d0  gt 0)*clk_in_ltcff_d0  + (data_in_ltcff_d0  gt 0)*data_in_ltcff_d0)
let p_ltcff_a10 = v(vdd_ltcff_a10) * (-i(vdd_ltcff_a10) + (clk_in_ltcff_a10 gt 0)*clk_in_ltcff_a10 + (data_in_ltcff_a10 gt 0)*data_in_ltcff_a10)
let p_ulpff_d1  = v(vdd_ulpff_d1)  * (-i(vdd_ulpff_d1)  + (clk_in_ulpff_d1  gt 0)*clk_in_ulpff_d1  + (data_in_ulpff_d1  gt 0)*data_in_ulpff_d1)
let p_ulpff_d0  = v(vdd_ulpff_d0)  * (-i(vdd_ulpff_d0)  + (clk_in_ulpff_d0  gt 0)*clk_in_ulpff_d0  + (data_in_ulpff_d0  gt 0)*data_in_ulpff_d0)
let p_ulpff_a10 = v(vdd_ulpff_a10) * (-i(vdd_ulpff_a10) + (clk_in_ulpff_a10 gt 0)*clk_in_ulpff_a10 + (data_in_ulpff_a10 gt 0)*data_in_ulpff_a10)
let p_tgff_d1   = v(vdd_tgff_d1)   * (-i(vdd_tgff_d1)   + (clk_in_tgff_d1   gt 0)*clk_in_tgff_d1   + (data_in_tgff_d1   gt 0)*data_in_tgff_d1)
let p_tgff_d0   = v(vdd_tgff_d0)   * (-i(vdd_tgff_d0)   + (clk_in_tgff_d0   gt 0)*clk_in_tgff_d0   + (data_in_tgff_d0   gt 0)*data_in_tgff_d0)
let p_tgff_a10  = v(vdd_tgff_a10)  * (-i(vdd_tgff_a10)  + (clk_in_tgff_a10  gt 0)*clk_in_tgff_a10  + (data_in_tgff_a10  gt 0)*data_in_tgff_a10)

* Energy over the window
meas tran w_ltcff_d1  integ p_ltcff_d1  from=$&start to=$&stop
meas tran w_ltcff_d0  integ p_ltcff_d0  from=$&start to=$&stop
meas tran w_ltcff_a10 integ p_ltcff_a10 from=$&start to=$&stop
meas tran w_ulpff_d1  integ p_ulpff_d1  from=$&start to=$&stop
meas tran w_ulpff_d0  integ p_ulpff_d0  from=$&start to=$&stop
meas tran w_ulpff_a10 integ p_ulpff_a10 from=$&start to=$&stop
meas tran w_tgff_d1   integ p_tgff_d1   from=$&start to=$&stop
meas tran w_tgff_d0   integ p_tgff_d0   from=$&start to=$&stop
meas tran w_tgff_a10  integ p_tgff_a10  from=$&start to=$&stop

* A copy counts if its Q held its value through the window, or for a10
* crossed VDD/2 exactly twice, and it drew energy
let ok_ltcff_d1  = (mean((v(q_ltcff_d1) lt half) * inside) eq 0) and (w_ltcff_d1 gt 0)
let ok_ltcff_d0  = (mean((v(q_ltcff_d0) gt half) * inside) eq 0) and (w_ltcff_d0 gt 0)
let ok_ulpff_d1  = (mean((v(q_ulpff_d1) lt half) * inside) eq 0) and (w_ulpff_d1 gt 0)
let ok_ulpff_d0  = (mean((v(q_ulpff_d0) gt half) * inside) eq 0) and (w_ulpff_d0 gt 0)
let ok_tgff_d1   = (mean((v(q_tgff_d1)  lt half) * inside) eq 0) and (w_tgff_d1  gt 0)
let ok_tgff_d0   = (mean((v(q_tgff_d0)  gt half) * inside) eq 0) and (w_tgff_d0  gt 0)

let side         = v(q_ltcff_a10) gt half
let turns        = mean(abs(side[1,last] - side[0,last-1]) * mask) * last
let ok_ltcff_a10 = (abs(turns - 2) lt 0.5) and (w_ltcff_a10 gt 0)
let side         = v(q_ulpff_a10) gt half
let turns        = mean(abs(side[1,last] - side[0,last-1]) * mask) * last
let ok_ulpff_a10 = (abs(turns - 2) lt 0.5) and (w_ulpff_a10 gt 0)
let side         = v(q_tgff_a10) gt half
let turns        = mean(abs(side[1,last] - side[0,last-1]) * mask) * last
let ok_tgff_a10  = (abs(turns - 2) lt 0.5) and (w_tgff_a10 gt 0)

* Energy per cycle in fJ
if ok_ltcff_d1
  let ltcff_neg_1_d1_fj = w_ltcff_d1 / cycles * 1e15
  print ltcff_neg_1_d1_fj
end
if ok_ltcff_d0
  let ltcff_neg_1_d0_fj = w_ltcff_d0 / cycles * 1e15
  print ltcff_neg_1_d0_fj
end
if ok_ltcff_a10
  let ltcff_neg_1_a10_fj = w_ltcff_a10 / cycles * 1e15
  print ltcff_neg_1_a10_fj
end
if ok_ulpff_d1
  let ulpff_neg_1_d1_fj = w_ulpff_d1 / cycles * 1e15
  print ulpff_neg_1_d1_fj
end
if ok_ulpff_d0
  let ulpff_neg_1_d0_fj = w_ulpff_d0 / cycles * 1e15
  print ulpff_neg_1_d0_fj
end
if ok_ulpff_a10
  let ulpff_neg_1_a10_fj = w_ulpff_a10 / cycles * 1e15
  print ulpff_neg_1_a10_fj
end
if ok_tgff_d1
  let tgff_neg_1_d1_fj = w_tgff_d1 / cycles * 1e15
  print tgff_neg_1_d1_fj
end
if ok_tgff_d0
  let tgff_neg_1_d0_fj = w_tgff_d0 / cycles * 1e15
  print tgff_neg_1_d0_fj
end
if ok_tgff_a10
  let tgff_neg_1_a10_fj = w_tgff_a10 / cycles * 1e15
  print tgff_neg_1_a10_fj
end

* Ratios
if ok_ulpff_d1 and ok_ltcff_d1
  let ulpff_over_ltcff_d1 = w_ulpff_d1 / w_ltcff_d1
  print ulpff_over_ltcff_d1
end
if ok_ltcff_d1 and ok_tgff_d1
  let ltcff_over_tgff_d1 = w_ltcff_d1 / w_tgff_d1
  print ltcff_over_tgff_d1
end
if ok_ulpff_a10 and ok_ltcff_a10
  let ulpff_over_ltcff_a10 = w_ulpff_a10 / w_ltcff_a10
  print ulpff_over_ltcff_a10
end
if ok_ulpff_d0 and ok_ltcff_d0
  let ulpff_over_ltcff_d0 = w_ulpff_d0 / w_ltcff_d0
  print ulpff_over_ltcff_d0
end
.endc

.end
