* ------------------------------------------------------------------------------
* fixture.spice    sources, codes, resistor and start guesses of every bench
* ------------------------------------------------------------------------------

* A deck that needs another value sets it after its include, because the last
* definition of a parameter wins (signoff appends the corner's vdd the same way).
.param vdd          = 3.3
.param vocm         = 1.65
.param supply_start = 1
.param ramp         = 5u
.param vocm_step    = 0
.param step_time    = 1u

* ------------------------------------------------------------------------------
* Supply, bias and reference
* ------------------------------------------------------------------------------
* A transient starts from supply_start times the final supply and bias and
* reaches them at ramp. The DC values follow supply_start as well, because a
* uic transient starts from them, while an operating point needs them for
* source stepping, which leaves a PWL value unscaled.
Vdd     VDD     0       dc {supply_start*vdd} pwl(0 {supply_start*vdd} {ramp} {vdd})
Ibias   0       IBIAS   dc {supply_start*10u} pwl(0 {supply_start*10u} {ramp} 10u)
Rbias   IBIAS   0       10meg
Cbias   IBIAS   0       1p

* VOCM has no DC value, so source stepping holds it at its level while it
* raises the supply. Scaled with the supply, the trim bench found no operating
* point at 2.8 V input CM at ss_hot.
Vocm    vocm_s  0       pwl(0 {vocm} {step_time} {vocm} {step_time+10n} {vocm+vocm_step})
Rocm    vocm_s  VOCM    50

* ------------------------------------------------------------------------------
* Trim codes at 16
* ------------------------------------------------------------------------------
* Each bit is VDD times a gain of 1 or 0, so a code follows a supply ramp or
* a supply change and the trim bench sets it by the gain alone.
En4     code_n4 0       VDD     0       1
En3     code_n3 0       VDD     0       0
En2     code_n2 0       VDD     0       0
En1     code_n1 0       VDD     0       0
En0     code_n0 0       VDD     0       0
Ep4     code_p4 0       VDD     0       1
Ep3     code_p3 0       VDD     0       0
Ep2     code_p2 0       VDD     0       0
Ep1     code_p1 0       VDD     0       0
Ep0     code_p0 0       VDD     0       0

Rn4     code_n4 NTRIM4  1k
Rn3     code_n3 NTRIM3  1k
Rn2     code_n2 NTRIM2  1k
Rn1     code_n1 NTRIM1  1k
Rn0     code_n0 NTRIM0  1k
Rp4     code_p4 PTRIM4  1k
Rp3     code_p3 PTRIM3  1k
Rp2     code_p2 PTRIM2  1k
Rp1     code_p1 PTRIM1  1k
Rp0     code_p0 PTRIM0  1k

* ------------------------------------------------------------------------------
* Bench resistor
* ------------------------------------------------------------------------------
* Kit rppd reading 20.0 kOhm at 25 C, typical.
.subckt r20k plus minus
xr      plus    minus   0       rppd w=1u l=77.6u b=0
.ends r20k
