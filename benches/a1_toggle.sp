* a1_toggle    A1 activity with D = Q = 1

* ======================================================================
* a1_toggle.sp    A1 activity with D = Q = 1
* ======================================================================
* Both flip-flops capture D = 1 at the first falling clock edge and then
* hold it. The window opens mid-way through a high clock phase once Q is
* 1 and spans 16 periods, so a node that follows the clock crosses VDD/2
* exactly twice a period inside it.

.param period = 2n
.param ramp   = 50p
.csparam start = {2*period}
.csparam stop  = {18*period}

* ----------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vvss  vss  0 0
vdata data 0 {vdd}
vclk  clk  0 pulse({vdd} 0 {period/4} {ramp} {ramp} {period/2-ramp} {period})

* ----------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------

xulpff clk data q_ulpff vdd vss ulpff_neg_1
xltcff clk data q_ltcff vdd vss ltcff_neg_1
cq_ulpff q_ulpff 0 2f
cq_ltcff q_ltcff 0 2f

* ----------------------------------------------------------------------
* Run and count
* ----------------------------------------------------------------------

.tran 10p {18.25*period} 0 10p

* Every accepted time point is kept, and a crossing of VDD/2 is a change
* of side between two neighbouring points inside the window.
.control
run
let half   = v(vdd)[0] / 2
let inside = (time ge start) and (time le stop)
let last   = length(time) - 1
let mask   = inside[1,last]

let side   = v(xulpff.a1) gt half
let change = abs(side[1,last] - side[0,last-1]) * mask
let ulpff_neg_1_toggles = mean(change) * length(change)

let side   = v(xltcff.a1) gt half
let change = abs(side[1,last] - side[0,last-1]) * mask
let ltcff_neg_1_toggles = mean(change) * length(change)

let low    = (v(q_ulpff) lt half) * inside
let ulpff_neg_1_q_low = mean(low) * length(low)
let low    = (v(q_ltcff) lt half) * inside
let ltcff_neg_1_q_low = mean(low) * length(low)

print ulpff_neg_1_toggles
print ltcff_neg_1_toggles
print ulpff_neg_1_q_low
print ltcff_neg_1_q_low
.endc

.end
