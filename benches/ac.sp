garnet-rail ac: differential loop gain over input common mode
* ------------------------------------------------------------------------------
* ac.sp    differential loop gain over input common mode
* ------------------------------------------------------------------------------

.include design/garnet_rail.spice
.include benches/fixture.spice
.include benches/start.spice

.csparam supply={vdd}
.csparam output_cm={vocm}

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* Both loads return to the input common mode, which stands for the virtual
* ground of the biquad, and sit ahead of the probes.
Vreturn load_return 0   {vocm}
Cloadp  OUTP    load_return     2p
Cloadn  OUTN    load_return     2p
xrloadp OUTP    load_return     r20k
xrloadn OUTN    load_return     r20k

* ------------------------------------------------------------------------------
* Feedback paths with level shift and probes
* ------------------------------------------------------------------------------
* Each path holds a shift of (Vicm - VOCM), so the output CM stays at VOCM
* while the inputs sweep. The n-side probe is turned round so that one
* magnitude drives both probes in antiphase and leaves the CM loop alone.
Bshiftp shiftp  OUTP    V=V(load_return) - V(held_cm)
Vprobep INN     shiftp  dc 0 ac 0
Iprobep 0       shiftp  dc 0 ac 0

Bshiftn shiftn  OUTN    V=V(load_return) - V(held_cm)
Vproben shiftn  INP     dc 0 ac 0
Iproben shiftn  0       dc 0 ac 0

* The shift follows the output CM only at DC, through a 1e6 s low-pass, so
* the input CM is held at its target while the operating point is solved and
* the loop is the plain level-shift fixture at every ac frequency.
Bmean   output_cm_now 0     V=(V(OUTP) + V(OUTN))/2
Rheld   output_cm_now held_cm 1meg
Cheld   held_cm 0       1
* The hold starts at VOCM, where the output CM settles, so that the first
* Newton step does not throw the inputs a whole VOCM off their target.
.nodeset v(held_cm)={vocm} v(output_cm_now)={vocm}

* Each ac run keeps its own operating point as a plot, and the voltage run's
* is the step's operating point. A separate op would solve the same point a
* third time.
.options keepopinfo


* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------
* Middlebrook double injection, differential half of the two probes:
*   voltage run  Tv = -vx/vy            (vx = shiftp - shiftn, vy = INN - INP)
*   current run  Ti = -ix/iy = (1 - iy)/iy   (iy through the probes, per unit injected)
*   T = (Tv Ti - 1) / (Tv + Ti + 2)
.control
save v(INP) v(INN) v(OUTP) v(OUTN) v(shiftp) v(shiftn) i(Vprobep) i(Vproben)
+ v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(xdut.gpp) v(xdut.gpn) v(xdut.gnp) v(xdut.gnn)
+ v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(xdut.vswn) v(xdut.vswp) v(xdut.xsum.vabn) v(xdut.xsum.vabp)
+ v(xdut.xsum.rn) v(xdut.xsum.rp) v(xdut.xcm.vcms) v(xdut.xcm.sink) v(xdut.xcm.ref) v(xdut.xcm.tail)
+ v(xdut.xcm.vtail) v(xdut.xcm.vdio) v(xdut.xcm.servo) v(xdut.xin.tn) v(xdut.xin.tp) v(xdut.xin.swn)
+ v(xdut.xin.swp) v(xdut.xin.dswn) v(xdut.xin.dswp) v(xdut.xin.dn2) v(xdut.xin.dp2) v(xdut.xin.refn) v(xdut.xin.refp)
+ v(xdut.xbias.nref) v(xdut.xbias.nswn) v(xdut.xbias.nswp) v(xdut.xbias.pref) v(xdut.xout.zpp) v(xdut.xout.znp) v(xdut.xout.zpn) v(xdut.xout.znn)

let grid        = 0.025
let substeps    = 4
let shared      = 4
let steps       = floor(supply/grid + 0.5) + 1
let fine        = grid/substeps
let top         = grid*(steps - 1)
let vicm        = 0
let point       = 0
let guess       = 0
let state_error = 0
let cm_in       = 0
let cm_out      = 0
let step_gain   = 0
let step_ugb    = 0
let step_margin = 0
let gain        = vector(steps)
let ugb         = vector(steps)
let margin      = vector(steps)
let cm_error    = vector(steps)
let step        = 0
let lost        = 0

* Operating points by continuation: one DC sweep of the input CM in steps of
* a quarter grid, each point starting from the one before. Only its first
* point, at 0 V, is solved from the start guesses.
dc Vreturn 0 $&top $&fine
set sweep_plot = $curplot
let points = length(v(INP))
if points < substeps*(steps - 1) + 1
  echo "Error: the operating-point sweep stopped after $&points points"
  let steps = floor((points - 1)/substeps) + 1
end

echo "step  vicm  input_cm  output_cm  gain_dB  ugb_MHz  pm_deg"
while step < steps
  * Four neighbouring steps share one reset, because reading the deck again
  * takes longer than both ac runs of a step. Every guessed net starts at
  * its value in the sweep halfway across the group, at most 37.5 mV from a
  * step, so Newton starts next to the solution and each step's own
  * operating point only confirms it.
  setplot $sweep_plot
  let group_end = step + shared
  if group_end > steps
    let group_end = steps
  end
  let point = substeps*(step + group_end - 1)/2
  foreach net ap an bp bn gpp gpn gnp gnn vbn vbnc vbp vbpc vswn vswp
    let guess = v(xdut.$net)[point]
    alterparam guess_$net = $&guess
  end
  foreach net vabn vabp rn rp
    let guess = v(xdut.xsum.$net)[point]
    alterparam guess_$net = $&guess
  end
  foreach net vcms sink ref tail vtail vdio servo
    let guess = v(xdut.xcm.$net)[point]
    alterparam guess_$net = $&guess
  end
  foreach net tn tp swn swp dswn dswp dn2 dp2 refn refp
    let guess = v(xdut.xin.$net)[point]
    alterparam guess_$net = $&guess
  end
  foreach net nref nswn nswp pref
    let guess = v(xdut.xbias.$net)[point]
    alterparam guess_$net = $&guess
  end
  foreach net zpp znp zpn znn
    let guess = v(xdut.xout.$net)[point]
    alterparam guess_$net = $&guess
  end
  reset
  while step < group_end
    setplot $sweep_plot
    let vicm  = grid*step
    let point = substeps*step
    let guess = v(OUTP)[point] - v(OUTN)[point]
    alter Vreturn dc = $&vicm
    let step_gain   = 0
    let step_ugb    = 0
    let step_margin = 0

    * voltage injection
    * The differential UGB lies a decade or more below 1 GHz at every corner.
    * meas interpolates linearly in frequency, so at 30 points a decade it
    * reads a crossover at most 0.07 % high.
    alter Vprobep acmag = 1
    alter Vproben acmag = 1
    alter Iprobep acmag = 0
    alter Iproben acmag = 0
    ac dec 30 1 1g
    let vx = (v(shiftp) - v(shiftn))/2
    let vy = (v(INN) - v(INP))/2
    set voltage_plot = $curplot

    * operating point of the voltage run
    setplot previous
    set op_plot = $curplot
    let cm_in  = (v(INP) + v(INN))/2
    let cm_out = (v(OUTP) + v(OUTN))/2
    let state_error = abs(v(OUTP) - v(OUTN) - guess)
    let cm_error[step] = abs(cm_out - output_cm)
    if abs(cm_in - vicm) > 5m
      echo "Error: input CM $&cm_in V at step $&step, target $&vicm V"
      let lost = lost + 1
      if lost > 3
        echo "Error: more than three steps lost, the sweep stops at step $&step"
        break
      end
    end
    if state_error > 5m
      echo "Error: the operating point at step $&step leaves the sweep's state by $&state_error V"
    end

    * current injection
    alter Vprobep acmag = 0
    alter Vproben acmag = 0
    alter Iprobep acmag = 1
    alter Iproben acmag = 1
    ac dec 30 1 1g
    set current_plot = $curplot
    setplot previous
    set current_op_plot = $curplot
    setplot $current_plot
    let iy = -(i(Vprobep) + i(Vproben))/2
    let tv = -{$voltage_plot}.vx/{$voltage_plot}.vy
    let ti = (1 - iy)/iy
    let loop = (tv*ti - 1)/(tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = 180/pi*cph(loop)
    if real(loop[0]) < 0
      echo "Error: differential loop gain is positive feedback at step $&step"
    end
    * A failed meas keeps the value of the last one, so the crossover is
    * cleared in this plot first and checked after.
    let crossover       = 0
    let crossover_phase = 0
    meas ac crossover when loop_db=0 fall=1
    if crossover <= 0
      echo "Error: no 0 dB crossover at step $&step, input CM $&vicm V"
    end
    meas ac crossover_phase find loop_phase at=$&crossover
    let step_gain   = loop_db[0]
    let step_ugb    = crossover/1e6
    let step_margin = 180 + crossover_phase
    let gain[step]   = step_gain
    let ugb[step]    = step_ugb
    let margin[step] = step_margin
    echo "$&step $&vicm $&cm_in $&cm_out $&step_gain $&step_ugb $&step_margin"
    destroy $op_plot $voltage_plot $current_op_plot $current_plot
    let step = step + 1
  end
  if lost > 3
    break
  end
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
let mean_ugb       = mean(ugb)
let gain_db        = vecmin(gain)
let ugb_mhz        = vecmin(ugb)
let pm_deg         = vecmin(margin)
let ugb_spread_pct = 100*vecmax(abs(ugb - mean_ugb))/mean_ugb
let ocm_err_mv     = 1000*vecmax(cm_error)
print gain_db ugb_mhz pm_deg ugb_spread_pct ocm_err_mv
.endc

.end
