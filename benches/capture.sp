* capture    capture failures and charge margin of the three flip-flops

* ======================================================================
* capture.sp    capture failures and charge margin of three flip-flops
* ======================================================================
* Each flip-flop captures a fixed 16-cycle pattern at its falling clock
* edges, with D changing `setup` before each edge. In every cycle a short
* current pulse of charge `charge` hits each storage node in its hold
* phase, pushing it towards the opposite of the value that it holds.
*
*   cycle     0  1  2  3  4  5  6  7  8  9 10 11 12 13 14 15
*   D         0  1  1  0  1  0  0  0  1  1  1  0  0  1  0  1
*
* D is 1 before cycle 0, so the pattern holds both values, both
* transitions and runs of each value. Cycle k runs from the start of the
* k-th falling clock edge to the start of the next one.
*
*   cell           low phase, held        high phase, held
*   ltcff_neg_1    A3 at 1/4 period       A6 at 9/16, Q at 11/16
*   ulpff_neg_1    A3 at 1/4 period       A6 at 9/16, Q at 11/16
*   tgff_neg_1     M at 1/8, MB at 1/4    S at 9/16, SB at 11/16
*
* The TGFF's Q is driven by its output inverter at all times and holds
* nothing, so it is checked but not hit. The held nodes are checked
* through the last sixteenth of each phase, which ends 2 ps before the
* next clock edge starts.
*
*   window      ltcff_neg_1, ulpff_neg_1    tgff_neg_1
*   low phase   A3 = A6 = !D, Q = D         M = !D, MB = Q = D
*   high phase  A6 = !D, Q = D              S = Q = D, SB = !D
*
* A node on the wrong side of VDD/2 at any time point of a window makes
* its cycle a failure, so a cell fails at most 16 times in one run. The
* first run counts the failures at the row's charge.
*
* The margin is the least charge that makes a failure in cycles 0 and
* 1, which hold D = 0 and D = 1. It is searched for all three cells in
* one short transient per step, each cell with its own charge. The first
* step tries the bound of 16 times the row's charge and eight bisection
* steps follow, so the figure is the least charge seen to fail, within
* a sixteenth of the row's charge. A cell that holds at the bound prints
* the bound, which is then a lower bound of its margin. A cell that
* fails at every step is tried once more at zero charge, and prints 0
* if that fails too.

.param period = 2n
.param setup  = 0.5n
.param charge = 1f
.param ramp   = {period/40}
.param first  = {period/2}

* A step limit of period/200 gave the margins of period/1000 within one
* search step at every supply, and period/100 lost up to two on the TGFF
.param step   = {period/200}

* A pulse of 5 ps edges and a 10 ps top carries its amplitude times 15 ps
.param edge  = 5p
.param width = 10p

.csparam period = {period}
.csparam first  = {first}
.csparam step   = {step}
.csparam charge = {charge}

.func fall(k) {first + k*period}

* ----------------------------------------------------------------------
* Supplies, clock and data
* ----------------------------------------------------------------------

vvdd  vdd  0 {vdd}
vvss  vss  0 0
vclk  clk  0 pulse({vdd} 0 {first} {ramp} {ramp} {period/2-ramp} {period})
bdata data 0 v = {vdd} * v(pattern)

* The pattern at D, and the value each cell should hold from each edge
vpattern pattern 0 pwl(0 1
+ {fall(0)-setup}  1  {fall(0)-setup+ramp}  0
+ {fall(1)-setup}  0  {fall(1)-setup+ramp}  1
+ {fall(2)-setup}  1  {fall(2)-setup+ramp}  1
+ {fall(3)-setup}  1  {fall(3)-setup+ramp}  0
+ {fall(4)-setup}  0  {fall(4)-setup+ramp}  1
+ {fall(5)-setup}  1  {fall(5)-setup+ramp}  0
+ {fall(6)-setup}  0  {fall(6)-setup+ramp}  0
+ {fall(7)-setup}  0  {fall(7)-setup+ramp}  0
+ {fall(8)-setup}  0  {fall(8)-setup+ramp}  1
+ {fall(9)-setup}  1  {fall(9)-setup+ramp}  1
+ {fall(10)-setup} 1  {fall(10)-setup+ramp} 1
+ {fall(11)-setup} 1  {fall(11)-setup+ramp} 0
+ {fall(12)-setup} 0  {fall(12)-setup+ramp} 0
+ {fall(13)-setup} 0  {fall(13)-setup+ramp} 1
+ {fall(14)-setup} 1  {fall(14)-setup+ramp} 0
+ {fall(15)-setup} 0  {fall(15)-setup+ramp} 1)

vheld held 0 pwl(0 1
+ {fall(0)}  1  {fall(0)+ramp}  0
+ {fall(1)}  0  {fall(1)+ramp}  1
+ {fall(2)}  1  {fall(2)+ramp}  1
+ {fall(3)}  1  {fall(3)+ramp}  0
+ {fall(4)}  0  {fall(4)+ramp}  1
+ {fall(5)}  1  {fall(5)+ramp}  0
+ {fall(6)}  0  {fall(6)+ramp}  0
+ {fall(7)}  0  {fall(7)+ramp}  0
+ {fall(8)}  0  {fall(8)+ramp}  1
+ {fall(9)}  1  {fall(9)+ramp}  1
+ {fall(10)} 1  {fall(10)+ramp} 1
+ {fall(11)} 1  {fall(11)+ramp} 0
+ {fall(12)} 0  {fall(12)+ramp} 0
+ {fall(13)} 0  {fall(13)+ramp} 1
+ {fall(14)} 1  {fall(14)+ramp} 0
+ {fall(15)} 0  {fall(15)+ramp} 1)

* ----------------------------------------------------------------------
* Injection times
* ----------------------------------------------------------------------

* ngspice let some 20 ps pulses of a periodic PULSE source fall between
* its time steps, so each slot is one period of PWL repeated from the
* first edge, whose corners it always steps on.
.func top(at) {at + edge}
.func tail(at) {at + edge + width}

vslot1 slot1 0 pwl(0 0 {period/8}     0 {top(period/8)}     1 {tail(period/8)}     1 {tail(period/8)+edge}     0 {period} 0) r=0 td={first}
vslot2 slot2 0 pwl(0 0 {period/4}     0 {top(period/4)}     1 {tail(period/4)}     1 {tail(period/4)+edge}     0 {period} 0) r=0 td={first}
vslot3 slot3 0 pwl(0 0 {9*period/16}  0 {top(9*period/16)}  1 {tail(9*period/16)}  1 {tail(9*period/16)+edge}  0 {period} 0) r=0 td={first}
vslot4 slot4 0 pwl(0 0 {11*period/16} 0 {top(11*period/16)} 1 {tail(11*period/16)} 1 {tail(11*period/16)+edge} 0 {period} 0) r=0 td={first}

* ----------------------------------------------------------------------
* Cells
* ----------------------------------------------------------------------

xltcff clk data q_ltcff vdd vss ltcff_neg_1
xulpff clk data q_ulpff vdd vss ulpff_neg_1
xtgff  clk data q_tgff  vdd vss tgff_neg_1
cq_ltcff q_ltcff 0 2f
cq_ulpff q_ulpff 0 2f
cq_tgff  q_tgff  0 2f

* ----------------------------------------------------------------------
* Injected charge
* ----------------------------------------------------------------------

* Each cell's charge per pulse, in fC, as a source voltage that the
* search alters between transients
vltcff_fc ltcff_fc 0 {charge*1e15}
vulpff_fc ulpff_fc 0 {charge*1e15}
vtgff_fc  tgff_fc  0 {charge*1e15}

* (2*v(held) - 1) is +1 while the cell holds D = 1 and -1 while it holds
* D = 0, so a node that stores !D is pushed up when D = 1.
bltcff_a3 0 xltcff.a3 i = {1e-15/(width+edge)} * v(ltcff_fc) * v(slot2) * (2*v(held) - 1)
bltcff_a6 0 xltcff.a6 i = {1e-15/(width+edge)} * v(ltcff_fc) * v(slot3) * (2*v(held) - 1)
bltcff_q  0 q_ltcff   i = {1e-15/(width+edge)} * v(ltcff_fc) * v(slot4) * (1 - 2*v(held))

bulpff_a3 0 xulpff.a3 i = {1e-15/(width+edge)} * v(ulpff_fc) * v(slot2) * (2*v(held) - 1)
bulpff_a6 0 xulpff.a6 i = {1e-15/(width+edge)} * v(ulpff_fc) * v(slot3) * (2*v(held) - 1)
bulpff_q  0 q_ulpff   i = {1e-15/(width+edge)} * v(ulpff_fc) * v(slot4) * (1 - 2*v(held))

btgff_m   0 xtgff.m    i = {1e-15/(width+edge)} * v(tgff_fc) * v(slot1) * (2*v(held) - 1)
btgff_mb  0 xtgff.mb   i = {1e-15/(width+edge)} * v(tgff_fc) * v(slot2) * (1 - 2*v(held))
btgff_s   0 xtgff.s    i = {1e-15/(width+edge)} * v(tgff_fc) * v(slot3) * (1 - 2*v(held))
btgff_sb  0 xtgff.sb   i = {1e-15/(width+edge)} * v(tgff_fc) * v(slot4) * (2*v(held) - 1)

* ----------------------------------------------------------------------
* Runs and counts
* ----------------------------------------------------------------------

.tran {step} {first + 16*period}

* Pass 0 runs the whole pattern at the row's charge. Pass 1 runs cycles
* 0 and 1 at the bound, and passes 2 to 9 bisect. Pass 10 runs at zero
* charge, and only when some cell failed at every step before.
*
* Charges are altered at their sources, so the netlist and its mismatch
* draw stay as parsed. The search state lives in the const plot, and
* each pass's own vectors live in its transient plot, which is then
* destroyed. A cell whose counts cannot be formed in some pass keeps its
* pass count short and prints no margin, and a pass 0 that stops short
* prints no failures.
.control
let bound  = 16 * charge * 1e15
let steps  = 8
let search = steps + 1
let last   = search
let stop   = first + 2 * period

let ltcff_holds_at = 0
let ulpff_holds_at = 0
let tgff_holds_at  = 0
let ltcff_fails_at = bound
let ulpff_fails_at = bound
let tgff_fails_at  = bound
let ltcff_passes   = 0
let ulpff_passes   = 0
let tgff_passes    = 0

let span = 16
let pass = 0
while pass le last
  if pass eq 1
    let ltcff_trial = bound
    let ulpff_trial = bound
    let tgff_trial  = bound
  end
  if pass gt 1
    let ltcff_trial = (ltcff_holds_at + ltcff_fails_at) / 2
    let ulpff_trial = (ulpff_holds_at + ulpff_fails_at) / 2
    let tgff_trial  = (tgff_holds_at  + tgff_fails_at)  / 2
  end
  if pass gt search
    let ltcff_trial = 0
    let ulpff_trial = 0
    let tgff_trial  = 0
  end
  if pass eq 0
    run
  else
    let span = 2
    alter vltcff_fc dc = $&ltcff_trial
    alter vulpff_fc dc = $&ulpff_trial
    alter vtgff_fc  dc = $&tgff_trial
    tran $&step $&stop
  end

  * A transient that stopped short counts nothing
  let final    = length(time) - 1
  let complete = time[final] ge (first + (span - 0.01) * period)
  if complete
    let half  = v(vdd)[0] / 2
    let cycle = floor((time - first) / period)
    let phase = (time - first) / period - cycle
    let guard = 2e-12 / period
    let d     = v(held) gt 0.5
    let low   = (phase ge 7/16) * (phase lt 1/2 - guard)
    let high  = (phase ge 15/16) * (phase lt 1 - guard)

    * Nodes on the wrong side of VDD/2 in each window
    let ltcff_wrong = low * (((v(xltcff.a3) gt half) eq d) + ((v(xltcff.a6) gt half) eq d) + ((v(q_ltcff) gt half) ne d))
    let ltcff_wrong = ltcff_wrong + high * (((v(xltcff.a6) gt half) eq d) + ((v(q_ltcff) gt half) ne d))
    let ulpff_wrong = low * (((v(xulpff.a3) gt half) eq d) + ((v(xulpff.a6) gt half) eq d) + ((v(q_ulpff) gt half) ne d))
    let ulpff_wrong = ulpff_wrong + high * (((v(xulpff.a6) gt half) eq d) + ((v(q_ulpff) gt half) ne d))
    let tgff_wrong  = low * (((v(xtgff.m) gt half) eq d) + ((v(xtgff.mb) gt half) ne d) + ((v(q_tgff) gt half) ne d))
    let tgff_wrong  = tgff_wrong + high * (((v(xtgff.s) gt half) ne d) + ((v(xtgff.sb) gt half) eq d) + ((v(q_tgff) gt half) ne d))

    * Failed cycles
    let ltcff_failures = 0 * vecmax(ltcff_wrong)
    let ulpff_failures = 0 * vecmax(ulpff_wrong)
    let tgff_failures  = 0 * vecmax(tgff_wrong)
    let k = 0
    while k lt span
      let this = cycle eq k
      let ltcff_failures = ltcff_failures + (vecmax(ltcff_wrong * this) gt 0)
      let ulpff_failures = ulpff_failures + (vecmax(ulpff_wrong * this) gt 0)
      let tgff_failures  = tgff_failures  + (vecmax(tgff_wrong  * this) gt 0)
      let k = k + 1
    end
  end

  if pass eq 0
    let ltcff_neg_1_failures = ltcff_failures
    let ulpff_neg_1_failures = ulpff_failures
    let tgff_neg_1_failures  = tgff_failures
    print ltcff_neg_1_failures
    print ulpff_neg_1_failures
    print tgff_neg_1_failures
  end

  * Search update, where a pass at zero charge moves only a cell that
  * failed at every step
  if pass gt 0
    let bisecting  = pass le search
    let ltcff_move = (ltcff_failures ge 0) * (bisecting + (1 - bisecting) * (ltcff_holds_at eq 0))
    let ulpff_move = (ulpff_failures ge 0) * (bisecting + (1 - bisecting) * (ulpff_holds_at eq 0))
    let tgff_move  = (tgff_failures  ge 0) * (bisecting + (1 - bisecting) * (tgff_holds_at  eq 0))
    let ltcff_fail = ltcff_move * (ltcff_failures gt 0)
    let ulpff_fail = ulpff_move * (ulpff_failures gt 0)
    let tgff_fail  = tgff_move  * (tgff_failures  gt 0)
    let ltcff_hold = ltcff_move * (ltcff_failures eq 0)
    let ulpff_hold = ulpff_move * (ulpff_failures eq 0)
    let tgff_hold  = tgff_move  * (tgff_failures  eq 0)
    let ltcff_fails_at = ltcff_fail * ltcff_trial + (1 - ltcff_fail) * ltcff_fails_at
    let ulpff_fails_at = ulpff_fail * ulpff_trial + (1 - ulpff_fail) * ulpff_fails_at
    let tgff_fails_at  = tgff_fail  * tgff_trial  + (1 - tgff_fail)  * tgff_fails_at
    let ltcff_holds_at = ltcff_hold * ltcff_trial + (1 - ltcff_hold) * ltcff_holds_at
    let ulpff_holds_at = ulpff_hold * ulpff_trial + (1 - ulpff_hold) * ulpff_holds_at
    let tgff_holds_at  = tgff_hold  * tgff_trial  + (1 - tgff_hold)  * tgff_holds_at
    let ltcff_passes   = ltcff_passes + (ltcff_failures ge 0)
    let ulpff_passes   = ulpff_passes + (ulpff_failures ge 0)
    let tgff_passes    = tgff_passes  + (tgff_failures  ge 0)
  end

  if pass eq search
    if (ltcff_holds_at * ulpff_holds_at * tgff_holds_at) eq 0
      let last = search + 1
    end
  end

  setplot const
  destroy all
  let pass = pass + 1
end

* Margins in fC
if ltcff_passes eq last
  let ltcff_neg_1_margin_fc = ltcff_fails_at
  print ltcff_neg_1_margin_fc
  if ltcff_holds_at eq bound
    echo "ltcff_neg_1 holds at the bound, and its margin is at least that"
  end
end
if ulpff_passes eq last
  let ulpff_neg_1_margin_fc = ulpff_fails_at
  print ulpff_neg_1_margin_fc
  if ulpff_holds_at eq bound
    echo "ulpff_neg_1 holds at the bound, and its margin is at least that"
  end
end
if tgff_passes eq last
  let tgff_neg_1_margin_fc = tgff_fails_at
  print tgff_neg_1_margin_fc
  if tgff_holds_at eq bound
    echo "tgff_neg_1 holds at the bound, and its margin is at least that"
  end
end
.endc

.end
