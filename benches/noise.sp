garnet-rail noise: input-referred noise at 1 MHz over input common mode
* ------------------------------------------------------------------------------
* noise.sp    input-referred noise at 1 MHz over input common mode
* ------------------------------------------------------------------------------

.include design/garnet_rail.spice
.include benches/fixture.spice
.include benches/start.spice

.param vicm=1.65
.csparam output_cm={vocm}

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
Vreturn load_return 0   {vocm}
Cloadp  OUTP    load_return     2p
Cloadn  OUTN    load_return     2p
xrloadp OUTP    load_return     r20k
xrloadn OUTN    load_return     r20k

* ------------------------------------------------------------------------------
* Feedback and differential input
* ------------------------------------------------------------------------------
* The loop is closed as in the ac bench and the signal sits in series with
* each input. Referred to a source at that point, the closed-loop output noise
* gives exactly the open-loop input noise. No inductor or coupling capacitor is
* used, because a transient op fallback leaves them far from DC.
Bshiftp shiftp  OUTP    V=V(load_return) - V(held_cm)
Bshiftn shiftn  OUTN    V=V(load_return) - V(held_cm)
* The shift follows the output CM only at DC, through a 1e6 s low-pass, so
* the input CM is held at its target while the operating point is solved and
* the loop is the plain level-shift fixture at every ac frequency.
Bmean   output_cm_now 0     V=(V(OUTP) + V(OUTN))/2
Rheld   output_cm_now held_cm 1meg
Cheld   held_cm 0       1
* The hold starts at VOCM, where the output CM settles, so that the first
* Newton step does not throw the inputs a whole VOCM off their target.
.nodeset v(held_cm)={vocm} v(output_cm_now)={vocm}


Vsignal signal  0       dc 0 ac 1
Esignalp INN    shiftp  signal  0       -0.5
Esignaln INP    shiftn  signal  0       0.5

* ------------------------------------------------------------------------------
* Three common modes
* ------------------------------------------------------------------------------
* Each run prints every noise source at 1 MHz for benches/noise_post.py, which
* lists the largest contributors. A second noise run at the same operating
* point then writes the input noise density from 1 kHz to 1 GHz to a raw file
* in the run folder for the datasheet curve. It comes after the printed block,
* so the 1 MHz figures are those of the first run alone.
.control
save v(INP) v(INN) v(OUTP) v(OUTN)
+ v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(xdut.gpp) v(xdut.gpn) v(xdut.gnp) v(xdut.gnn)
+ v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(xdut.vswn) v(xdut.vswp) v(xdut.xsum.vabn) v(xdut.xsum.vabp)
+ v(xdut.xsum.rn) v(xdut.xsum.rp) v(xdut.xcm.vcms) v(xdut.xcm.sink) v(xdut.xcm.ref) v(xdut.xcm.tail)
+ v(xdut.xcm.vtail) v(xdut.xcm.vdio) v(xdut.xcm.servo) v(xdut.xin.tn) v(xdut.xin.tp) v(xdut.xin.swn)
+ v(xdut.xin.swp) v(xdut.xin.dswn) v(xdut.xin.dswp) v(xdut.xin.dn2) v(xdut.xin.dp2) v(xdut.xin.refn) v(xdut.xin.refp)
+ v(xdut.xbias.nref) v(xdut.xbias.nswn) v(xdut.xbias.nswp) v(xdut.xbias.pref) v(xdut.xout.zpp) v(xdut.xout.znp) v(xdut.xout.zpn) v(xdut.xout.znn)
let levels    = vector(3)
let levels[0] = 0.9
let levels[1] = 1.65
let levels[2] = 2.4
let density     = vector(3)
set raw_files   = ( noise_0p9.raw noise_1p65.raw noise_2p4.raw )
let slot        = 0
let index       = 0
let fine        = 0.00625
let top         = levels[2]
let vicm        = 0
let point       = 0
let guess       = 0
let state_error = 0
let cm_in       = 0
let cm_out      = 0
let step_nv     = 0

* Operating points by continuation, as in the ac bench: one DC sweep of the
* input CM, each point starting from the one before, and each level's own
* operating point starting from the sweep's solution there.
dc Vreturn 0 $&top $&fine
set sweep_plot = $curplot
let points = length(v(INP))
if points < floor(top/fine + 0.5) + 1
  echo "Error: the operating-point sweep stopped after $&points points"
end

while index < 3
  setplot $sweep_plot
  let vicm  = levels[index]
  let point = floor(vicm/fine + 0.5)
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
  let guess = v(OUTP)[point] - v(OUTN)[point]
  reset
  alter Vreturn dc = $&vicm
  op
  set op_plot = $curplot
  let cm_in  = (v(INP) + v(INN))/2
  let cm_out = (v(OUTP) + v(OUTN))/2
  let state_error = abs(v(OUTP) - v(OUTN) - guess)
  if abs(cm_in - vicm) > 5m
    echo "Error: input CM $&cm_in V at a target of $&vicm V"
  end
  if state_error > 5m
    echo "Error: the operating point at $&vicm V leaves the sweep's state by $&state_error V"
  end

  noise v(OUTP,OUTN) Vsignal lin 1 1meg 1meg 1
  let step_nv = 1e9*inoise_spectrum
  let density[index] = step_nv
  echo "noise at input CM $&vicm V: input $&cm_in V, output $&cm_out V, $&step_nv nV/rtHz"
  print all
  echo "end of noise at input CM $&vicm V"

  * density curve
  * A swept noise run leaves its integrated-noise plot current, and the
  * spectrum is the plot before it.
  set spot_plot = $curplot
  noise v(OUTP,OUTN) Vsignal dec 10 1k 1g
  set total_plot = $curplot
  setplot previous
  let slot = index + 1
  write $raw_files[$&slot] inoise_spectrum
  destroy $curplot $total_plot
  setplot $spot_plot

  destroy $op_plot $curplot
  let index = index + 1
end

let en_nv = vecmax(density)
print en_nv
.endc

.end
