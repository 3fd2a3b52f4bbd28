garnet-rail startup: supply ramp with the outputs at either rail
* ------------------------------------------------------------------------------
* startup.sp    supply ramp with the outputs at either rail
* ------------------------------------------------------------------------------

.include design/garnet_rail.spice
.include benches/fixture.spice
.include benches/start.spice

.param vicm=1.65
.param supply_start=0
.param hold_gain=0
.csparam supply={vdd}
.csparam output_cm={vocm}
.csparam ramp_end={ramp}

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

* ------------------------------------------------------------------------------
* Inverting stage at rest
* ------------------------------------------------------------------------------
Vsrcp   src_p   0       {vicm}
Vsrcn   src_n   0       {vicm}
Rsrcp   src_p   drive_p 50
Rsrcn   src_n   drive_n 50

xrinp   drive_p INN     r20k
xrfbp   OUTP    INN     r20k
xrinn   drive_n INP     r20k
xrfbn   OUTN    INP     r20k

Cloadp  OUTP    0       2p
Cloadn  OUTN    0       2p

* ------------------------------------------------------------------------------
* Output hold
* ------------------------------------------------------------------------------
* Both outputs are held at 0 V or at VDD while the supply ramps and are
* released as it ends. A start released at t = 0 from VDD is no test, because
* the output PMOS drain diodes empty the loads into the unpowered supply
* within a few ns.
Ehold   hold_level 0 VDD 0 {hold_gain}
Vhold   hold_gate  0 pwl(0 1 {ramp} 1 {ramp+10n} 0)
Sholdp  OUTP    hold_level hold_gate 0 hold_switch
Sholdn  OUTN    hold_level hold_gate 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=10 roff=1e12

* ------------------------------------------------------------------------------
* Starts from both rails
* ------------------------------------------------------------------------------
* The settling time is the last exit of either output from the 10 mV band
* after the ramp. An output still outside the band at the end reports the
* whole window, so the figure never reads low on a failed start.
.control
save v(OUTP) v(OUTN)
let band      = 10m
let window    = 40u
let settle    = vector(2)
let start     = 0
let late      = 0
let late_us   = 0
let final_p   = 0
let final_n   = 0

while start < 2
  alterparam hold_gain = $&start
  reset
  tran 5n 45u uic

  let error_p = abs(v(OUTP) - output_cm)
  let error_n = abs(v(OUTN) - output_cm)
  let last    = length(time) - 1
  let final_p = error_p[last]
  let final_n = error_n[last]
  if final_p > band or final_n > band
    echo "start $&start: outputs $&final_p V and $&final_n V off VOCM at the end"
    let settle[start] = window/1u
  else
    meas tran exit_p when error_p=$&band cross=last
    meas tran exit_n when error_n=$&band cross=last
    let late = exit_p
    if exit_n > exit_p
      let late = exit_n
    end
    let late_us = late/1u
    echo "start $&start: last exit from the band at $&late_us us, ramp ends at 5 us"
    let settle[start] = 0
    if late > ramp_end
      let settle[start] = (late - ramp_end)/1u
    end
  end
  let start = start + 1
end

let settle_us = vecmax(settle)
print settle_us
.endc

.end
