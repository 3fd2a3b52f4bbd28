garnet-rail power: idle supply power of the inverting stage
* ------------------------------------------------------------------------------
* power.sp    idle supply power of the inverting stage
* ------------------------------------------------------------------------------

.include design/garnet_rail.spice
.include benches/fixture.spice
.include benches/start.spice

.param vicm=1.65
.csparam supply={vdd}

* The supply and bias ramp from zero, so the idle state is reached the way the
* part starts, not taken from an operating point.
.param supply_start=0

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
* Power and output quiescent current
* ------------------------------------------------------------------------------
* Each run averages over its last 5 us. The first runs at the corner's
* supply and gives the power, the other two at 3.0 and 3.6 V give the change
* of the output devices' drain current at the corner's process and
* temperature. The devices are read by name through their PSP instances,
* which holds on the schematic. An extracted output stage renames them, and
* the reads then fail with an error rather than give a figure.
*
* The supply ramp ends at 5 us, and ss_cold starts slowest. Each run compares
* the supply power and the drain currents averaged over 10 to 15 us with the
* window and fails where one of them moved by more than 0.05 %, since the
* window would then hold a part still settling.
.control
let levels    = vector(3)
let levels[0] = supply
let levels[1] = 3.0
let levels[2] = 3.6
let iq        = vector(12)
let level     = 0
let run       = 0
let p_mw        = 0
let p_ripple_mw = 0
let settling    = 0.05
let moved       = 0

while run < 3
  let level = levels[run]
  if run > 0
    alterparam vdd = $&level
    reset
  end
  * reset drops the save list, so it is given again for each run
  save v(VDD) i(Vdd) @n.xdut.xout.xmopp.nsg13_hv_pmos[ids] @n.xdut.xout.xmonp.nsg13_hv_nmos[ids]
  save @n.xdut.xout.xmopn.nsg13_hv_pmos[ids] @n.xdut.xout.xmonn.nsg13_hv_nmos[ids]
  tran 5n 20u uic

  let supply_power = -v(VDD)*i(Vdd)
  if run = 0
    meas tran supply_average avg supply_power from=15u to=20u
    meas tran supply_lowest  min supply_power from=15u to=20u
    meas tran supply_highest max supply_power from=15u to=20u
    let p_mw        = supply_average*1e3
    let p_ripple_mw = (supply_highest - supply_lowest)*1e3
  end

  * settling, in percent of the window average
  meas tran supply_window avg supply_power from=15u to=20u
  meas tran supply_before avg supply_power from=10u to=15u
  let moved = 100*abs(supply_before - supply_window)/supply_window
  echo "supply power settling in run $&run: $&moved %"
  if moved > settling
    echo "Error: supply power moved by $&moved % from 10-15 us to 15-20 us in run $&run, not settled"
  end

  meas tran supply_level avg v(VDD) from=15u to=20u
  if abs(supply_level - level) > 1m
    echo "Error: supply at $&supply_level V in run $&run, target $&level V"
  end

  * output PMOS and NMOS of each side
  let drain_opp = abs(@n.xdut.xout.xmopp.nsg13_hv_pmos[ids])
  let drain_onp = abs(@n.xdut.xout.xmonp.nsg13_hv_nmos[ids])
  let drain_opn = abs(@n.xdut.xout.xmopn.nsg13_hv_pmos[ids])
  let drain_onn = abs(@n.xdut.xout.xmonn.nsg13_hv_nmos[ids])
  if length(drain_opp) < 100 or length(drain_onn) < 100
    echo "Error: no waveform of the output drain currents in run $&run"
  end
  meas tran average_opp avg drain_opp from=15u to=20u
  meas tran average_onp avg drain_onp from=15u to=20u
  meas tran average_opn avg drain_opn from=15u to=20u
  meas tran average_onn avg drain_onn from=15u to=20u
  meas tran before_opp  avg drain_opp from=10u to=15u
  meas tran before_onp  avg drain_onp from=10u to=15u
  meas tran before_opn  avg drain_opn from=10u to=15u
  meas tran before_onn  avg drain_onn from=10u to=15u
  let drain_window    = vector(4)
  let drain_window[0] = average_opp
  let drain_window[1] = average_onp
  let drain_window[2] = average_opn
  let drain_window[3] = average_onn
  let drain_before    = vector(4)
  let drain_before[0] = before_opp
  let drain_before[1] = before_onp
  let drain_before[2] = before_opn
  let drain_before[3] = before_onn
  let moved = 100*vecmax(abs(drain_before - drain_window)/drain_window)
  echo "output drain current settling in run $&run: $&moved %"
  if moved > settling
    echo "Error: an output drain current moved by $&moved % from 10-15 us to 15-20 us in run $&run, not settled"
  end
  let iq[4*run]     = average_opp*1e6
  let iq[4*run + 1] = average_onp*1e6
  let iq[4*run + 2] = average_opn*1e6
  let iq[4*run + 3] = average_onn*1e6
  echo "output drain currents at VDD $&level V: $&average_opp $&average_onp $&average_opn $&average_onn A"
  let run = run + 1
end

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------
setplot const
let iq_opp_ua     = iq[0]
let iq_onp_ua     = iq[1]
let iq_opn_ua     = iq[2]
let iq_onn_ua     = iq[3]
let iq_change_pct = vecmax(100*abs(iq[8,11] - iq[4,7])/iq[4,7])
print p_mw p_ripple_mw iq_opp_ua iq_onp_ua iq_opn_ua iq_onn_ua iq_change_pct
.endc

.end
