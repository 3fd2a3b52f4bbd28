garnet-rail stage: inverting unity-gain stage at 100 kHz
* ------------------------------------------------------------------------------
* stage.sp    inverting unity-gain stage at 100 kHz
* ------------------------------------------------------------------------------

.include design/garnet_rail.spice
.include benches/fixture.spice
.include benches/start.spice

.param vicm=1.65

* The run starts from a supply ramp with every node at 0 V, as the chip does,
* so no operating point is solved.
.param supply_start=0
.param swing=0.5
.param frequency=100k

xdut VDD 0 INP INN OUTP OUTN VOCM IBIAS NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 garnet_rail

* ------------------------------------------------------------------------------
* Inverting stage
* ------------------------------------------------------------------------------
* 2 Vpp differential, 0.5 V peak on each side about the source CM.
Vsrcp   src_p   0       dc {vicm} sin({vicm} {swing} {frequency})
Vsrcn   src_n   0       dc {vicm} sin({vicm} {-swing} {frequency})
Rsrcp   src_p   drive_p 50
Rsrcn   src_n   drive_n 50

xrinp   drive_p INN     r20k
xrfbp   OUTP    INN     r20k
xrinn   drive_n INP     r20k
xrfbn   OUTN    INP     r20k

Cloadp  OUTP    0       2p
Cloadn  OUTN    0       2p

* ------------------------------------------------------------------------------
* Gain from three settled periods
* ------------------------------------------------------------------------------
* The fundamental of input and output comes from sine and cosine sums over
* whole periods, so a residual settling ramp or harmonics do not bias it.
.control
save v(drive_p) v(drive_n) v(OUTP) v(OUTN)
tran 10n 50u 0 10n uic

let period       = 10u
let wave_in      = v(drive_p) - v(drive_n)
let wave_out     = v(OUTP) - v(OUTN)
let sine         = sin(2*pi*time/period)
let cosine       = cos(2*pi*time/period)
let in_sine      = wave_in*sine
let in_cosine    = wave_in*cosine
let out_sine     = wave_out*sine
let out_cosine   = wave_out*cosine
meas tran in_s  integ in_sine    from=20u to=50u
meas tran in_c  integ in_cosine  from=20u to=50u
meas tran out_s integ out_sine   from=20u to=50u
meas tran out_c integ out_cosine from=20u to=50u

* The output CM of the first and last 15 us of the window must agree.
let output_cm = (v(OUTP) + v(OUTN))/2
meas tran cm_early avg output_cm from=20u to=35u
meas tran cm_late  avg output_cm from=35u to=50u
let cm_drift = abs(cm_late - cm_early)
if cm_drift > 1m
  echo "Error: output CM moves $&cm_drift V in the analysis window, the stage has not settled"
end

let amplitude_in  = sqrt(in_s^2 + in_c^2)/15u
let amplitude_out = sqrt(out_s^2 + out_c^2)/15u
let stage_gain_db = 20*log10(amplitude_out/amplitude_in)
let gain_err_db   = abs(stage_gain_db)
print amplitude_in amplitude_out stage_gain_db gain_err_db
.endc

.end
