garnet-rail cmstep: 20 mV VOCM step across the takeover windows
* ------------------------------------------------------------------------------
* cmstep.sp    20 mV VOCM step across the takeover windows
* ------------------------------------------------------------------------------

.include design/garnet_rail.spice
.include benches/fixture.spice
.include benches/start.spice

.param vocm_step=20m

* Each run starts from a supply ramp with every node at 0 V, as the chip does,
* so no operating point is solved: an op inside the takeover windows fell back
* to a transient op at tt and ss_hot. The output CM comes within 10 mV of VOCM
* by 1.2 us, but the CMFB servo takes it the last 8 mV with a time constant
* near 0.7 us at tt and slower at ss_cold, so the step comes at 14 us.
.param supply_start=0
.param ramp=1u
.param step_time=14u
.csparam output_cm={vocm}
.csparam step_size={vocm_step}
.csparam step_start={step_time}

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

* ------------------------------------------------------------------------------
* Inverting stage at rest
* ------------------------------------------------------------------------------
* The input CM is half the source CM plus half the output CM, so the source
* sits at 2 Vicm - VOCM.
Vsrcp   src_p   0       {vocm}
Vsrcn   src_n   0       {vocm}
Rsrcp   src_p   drive_p 50
Rsrcn   src_n   drive_n 50

xrinp   drive_p INN     r20k
xrfbp   OUTP    INN     r20k
xrinn   drive_n INP     r20k
xrfbn   OUTN    INP     r20k

Cloadp  OUTP    0       2p
Cloadn  OUTN    0       2p

* The 1 % band is 0.2 mV, below the step error of the default tolerances.
.options reltol=1e-5 vntol=1e-9

* ------------------------------------------------------------------------------
* Step at each input CM
* ------------------------------------------------------------------------------
* The output CM must hold still before the step: its means over the two
* 250 ns ahead of the edge agree within a fifth of the 1 % band. The
* overshoot is taken past the final value, which is the mean of the last
* 200 ns. The settling time runs from the start of the edge to the last exit
* from 1 % of the step, so a response still ringing at the end reads the
* whole window.
.control
save v(OUTP) v(OUTN) v(INP) v(INN)
let levels     = vector(19)
let index      = 0
while index < 9
  let levels[index] = 0.7 + 0.1*index
  let index = index + 1
end
while index < 19
  let levels[index] = 1.8 + 0.1*(index - 9)
  let index = index + 1
end
let overshoot  = vector(19)
let settle     = vector(19)
let vicm       = 0
let source_cm  = 0
let step_os    = 0
let step_ns    = 0
let index      = 0

echo "vicm  input_cm  step_mV  overshoot_pct  settle_ns"
while index < 19
  destroy all
  let vicm      = levels[index]
  let source_cm = 2*vicm - output_cm
  let step_os   = 0
  let step_ns   = 0
  alter Vsrcp dc = $&source_cm
  alter Vsrcn dc = $&source_cm
  tran 1n 16.5u 0 2n uic

  let output_cm_wave = (v(OUTP) + v(OUTN))/2
  let input_cm_wave  = (v(INP) + v(INN))/2
  meas tran early    avg output_cm_wave from=13.5u to=13.75u
  meas tran before   avg output_cm_wave from=13.75u to=14u
  meas tran after    avg output_cm_wave from=16.3u to=16.5u
  meas tran input_cm avg input_cm_wave  from=13.5u to=14u
  meas tran peak     max output_cm_wave from=14u to=16.5u
  let moved = after - before
  let drift = abs(before - early)
  if drift > 0.002*step_size
    echo "Error: output CM moves $&drift V before the step at input CM $&vicm V, not settled"
  end
  if abs(moved - step_size) > 0.1*step_size
    echo "Error: output CM moved $&moved V for a $&step_size V step at input CM $&vicm V"
  end
  if abs(input_cm - vicm) > 5m
    echo "Error: input CM $&input_cm V at a target of $&vicm V"
  end

  let step_os = 100*(peak - after)/moved
  if step_os < 0
    let step_os = 0
  end
  let band      = 0.01*abs(moved)
  let deviation = abs(output_cm_wave - after)
  let last_exit = 0
  meas tran last_exit when deviation=$&band cross=last
  if last_exit <= step_start
    echo "Error: no exit from the band after the step at input CM $&vicm V"
  end
  let step_ns = (last_exit - step_start)/1n

  let overshoot[index] = step_os
  let settle[index]    = step_ns
  let step_mv = 1000*moved
  echo "$&vicm $&input_cm $&step_mv $&step_os $&step_ns"
  let index = index + 1
end

let overshoot_pct = vecmax(overshoot)
let settle_ns     = vecmax(settle)
print overshoot_pct settle_ns
.endc

.end
