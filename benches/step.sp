garnet-rail step: closed-loop step against the loop gain
* ------------------------------------------------------------------------------
* step.sp    closed-loop step against the loop gain
* ------------------------------------------------------------------------------

.include design/garnet_rail.spice
.include benches/fixture.spice
.include benches/start.spice

.csparam supply={vdd}

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

* ------------------------------------------------------------------------------
* Unity feedback of the ac bench, with a step in the feedback paths
* ------------------------------------------------------------------------------
* The 10 mV differential step rides on the two level shifts, where the ac
* bench breaks the loop, so the closed loop seen by the step is the loop
* gain that the same run measures.
Vreturn load_return 0   {vocm}
Cloadp  OUTP    load_return     2p
Cloadn  OUTN    load_return     2p
xrloadp OUTP    load_return     r20k
xrloadn OUTN    load_return     r20k

Vstep   step    0       pwl(0 0 5n 0 5.1n 5m)
Bshiftp shiftp  OUTP    V=V(load_return) - V(held_cm) + V(step)
Vprobep INN     shiftp  dc 0 ac 0
Iprobep 0       shiftp  dc 0 ac 0
Bshiftn shiftn  OUTN    V=V(load_return) - V(held_cm) - V(step)
Vproben shiftn  INP     dc 0 ac 0
Iproben shiftn  0       dc 0 ac 0

Bmean   output_cm_now 0     V=(V(OUTP) + V(OUTN))/2
Rheld   output_cm_now held_cm 1meg
Cheld   held_cm 0       1
.nodeset v(held_cm)={vocm} v(output_cm_now)={vocm}

* ------------------------------------------------------------------------------
* Loop gain and step at three input common modes
* ------------------------------------------------------------------------------
* One pair alone at each end and both pairs at mid-rail. The operating points
* come by continuation from 0 V as in the ac bench. The loop gain is taken by
* Middlebrook double injection as there, and the post-processor turns it into
* the closed-loop step that it predicts.
.control
save v(INP) v(INN) v(OUTP) v(OUTN) v(shiftp) v(shiftn) i(Vprobep) i(Vproben)
+ v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn) v(xdut.gpp) v(xdut.gpn) v(xdut.gnp) v(xdut.gnn)
+ v(xdut.vbn) v(xdut.vbnc) v(xdut.vbp) v(xdut.vbpc) v(xdut.vswn) v(xdut.vswp) v(xdut.xsum.vabn) v(xdut.xsum.vabp)
+ v(xdut.xsum.rn) v(xdut.xsum.rp) v(xdut.xcm.vcms) v(xdut.xcm.sink) v(xdut.xcm.ref) v(xdut.xcm.tail)
+ v(xdut.xcm.vtail) v(xdut.xcm.vdio) v(xdut.xcm.servo) v(xdut.xin.tn) v(xdut.xin.tp) v(xdut.xin.swn)
+ v(xdut.xin.swp) v(xdut.xin.dswn) v(xdut.xin.dswp) v(xdut.xin.dn2) v(xdut.xin.dp2) v(xdut.xin.refn) v(xdut.xin.refp)
+ v(xdut.xbias.nref) v(xdut.xbias.nswn) v(xdut.xbias.nswp) v(xdut.xbias.pref) v(xdut.xout.zpp) v(xdut.xout.znp) v(xdut.xout.zpn) v(xdut.xout.znn)

let grid   = 0.025
dc Vreturn 0 3.0 $&grid
set sweep_plot = $curplot
if length(v(INP)) < 121
  echo "Error: the operating-point sweep stopped before 3.0 V"
end

foreach level 1.0 1.65 3.0
  setplot $sweep_plot
  let point = floor($level/grid + 0.5)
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
  alter Vreturn dc = $level

  * voltage injection
  alter Vprobep acmag = 1
  alter Vproben acmag = 1
  alter Iprobep acmag = 0
  alter Iproben acmag = 0
  ac dec 60 1k 2g
  let tv = -(v(shiftp) - v(shiftn))/(v(INN) - v(INP))
  set voltage_plot = $curplot

  * current injection
  alter Vprobep acmag = 0
  alter Vproben acmag = 0
  alter Iprobep acmag = 1
  alter Iproben acmag = 1
  ac dec 60 1k 2g
  let iy = -(i(Vprobep) + i(Vproben))/2
  let ti = (1 - iy)/iy
  let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  write step_loop_{$level}.raw loop
  set current_plot = $curplot
  alter Iprobep acmag = 0
  alter Iproben acmag = 0

  * step from the same operating point
  tran 0.1n 60n 0 0.1n
  let cm_in = (v(INP) + v(INN))/2
  let cm_out = (v(OUTP) + v(OUTN))/2
  write step_tran_{$level}.raw v(OUTP) v(OUTN) cm_in cm_out
  destroy $voltage_plot $current_plot $curplot
end
.endc

.end
