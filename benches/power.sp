garnet-rail power: idle supply power of the inverting stage
* ------------------------------------------------------------------------------
* power.sp    idle supply power of the inverting stage
* ------------------------------------------------------------------------------

.include design/garnet_rail.spice
.include benches/fixture.spice

.param vicm=1.65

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
* Average over the last 10 us
* ------------------------------------------------------------------------------
.control
save v(VDD) i(Vdd)
tran 5n 40u uic
let supply_power = -v(VDD)*i(Vdd)
meas tran supply_average avg supply_power from=30u to=40u
meas tran supply_lowest  min supply_power from=30u to=40u
meas tran supply_highest max supply_power from=30u to=40u
let p_mw        = supply_average*1e3
let p_ripple_mw = (supply_highest - supply_lowest)*1e3
print p_mw p_ripple_mw
.endc

.end
