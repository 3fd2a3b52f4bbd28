garnet-rail fold: DC states over an up and down input CM sweep
* ------------------------------------------------------------------------------
* fold.sp    DC states over an up and down input CM sweep
* ------------------------------------------------------------------------------

.include design/garnet_rail.spice
.include benches/fixture.spice
.include benches/start.spice

.csparam supply={vdd}

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

* ------------------------------------------------------------------------------
* Loads and feedback
* ------------------------------------------------------------------------------
* The network of the ac bench without its probes: unity differential
* feedback through level shifts of (Vicm - VOCM), loads returned to the input
* CM. The input CM rises from 0 V to VDD and falls back within one DC sweep of
* Vsweep, so each point starts from the solution of the point before it.
Vsweep  sweep   0       0
Breturn load_return 0   V={vdd} - abs(V(sweep) - {vdd})

Cloadp  OUTP    load_return     2p
Cloadn  OUTN    load_return     2p
xrloadp OUTP    load_return     r20k
xrloadn OUTN    load_return     r20k

Bshiftp INN     OUTP    V=V(load_return) - V(held_cm)
Bshiftn INP     OUTN    V=V(load_return) - V(held_cm)

Bmean   output_cm_now 0     V=(V(OUTP) + V(OUTN))/2
Rheld   output_cm_now held_cm 1meg
Cheld   held_cm 0       1

* ------------------------------------------------------------------------------
* Sweep up and down
* ------------------------------------------------------------------------------
* A point that Newton does not reach from the one before is solved again from
* scratch, which forgets the state, so the iteration limit is raised. noopiter
* makes every solve from scratch print its gmin stepping, and
* benches/fold_post.py counts them in the log: the first point may take one,
* and any more make the run fail.
.options itl2=500 noopiter

.control
save v(INP) v(INN) v(OUTP) v(OUTN) v(load_return)
let grid  = 0.01
let steps = floor(supply/grid + 0.5)
let span  = grid*steps*2
dc Vsweep 0 $&span $&grid

let points = length(v(OUTP))
if abs(points - 2*steps - 1) > 0.5
  echo "Error: the sweep gave $&points points, $&steps up and $&steps down expected"
end
* Point k of the rise and point k of the fall sit at the same input CM, so
* the fall is read backwards from the end.
let input_cm  = v(load_return)
let output_cm = (v(OUTP) + v(OUTN))/2
let output    = v(OUTP) - v(OUTN)
let settled   = (v(INP) + v(INN))/2

let cm_gap    = vector(steps + 1)
let diff_gap  = vector(steps + 1)
let index     = 0
while index <= steps
  let back = 2*steps - index
  if abs(input_cm[index] - input_cm[back]) > 1u
    echo "Error: rise and fall do not meet at point $&index"
  end
  if abs(settled[index] - input_cm[index]) > 5m or abs(settled[back] - input_cm[back]) > 5m
    echo "Error: input CM off its target at point $&index"
  end
  let cm_gap[index]   = abs(output_cm[index] - output_cm[back])
  let diff_gap[index] = abs(output[index] - output[back])
  let index = index + 1
end

let cm_fold_mv   = 1000*vecmax(cm_gap)
let diff_fold_mv = 1000*vecmax(diff_gap)
let fold_mv      = cm_fold_mv
if diff_fold_mv > cm_fold_mv
  let fold_mv = diff_fold_mv
end
print cm_fold_mv diff_fold_mv fold_mv
.endc

.end
