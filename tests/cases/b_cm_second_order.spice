* ------------------------------------------------------------------------------
* b_cm_second_order.spice    output CM following VOCM through a second order
* ------------------------------------------------------------------------------
* Two series RLC copies of VOCM, 5.03 MHz each, damping 0.5 (slow) and 0.3
* (fast). Within 50 mV of the input CM named by the parameter ringing_cm the
* outputs follow the fast copy, elsewhere the slow one. The choice is a smooth
* weight with 5 mV edges, because the input CM passes through the window
* while the bench's supply ramps up, and a hard switch there stops the
* transient on a too-small time step.

.lib cornerRES.lib res_typ
.param ringing_cm=1.2 slow_r=31.623 fast_r=18.974

.subckt garnet_rail VDD VSS INP INN OUTP OUTN VOCM IBIAS
+ NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0
ebuf   ref   VSS   VOCM  VSS  1
rslow  ref   s1    {slow_r}
lslow  s1    s2    1u
cslow  s2    VSS   1n
rfast  ref   f1    {fast_r}
lfast  f1    f2    1u
cfast  f2    VSS   1n
bw     w     VSS   V=1/(1 + exp((abs((V(INP) + V(INN))/2 - {ringing_cm}) - 0.05)/0.005))
bcm    cm    VSS   V=V(w)*V(f2) + (1 - V(w))*V(s2)
eoutp  OUTP  VSS   cm    VSS  1
eoutn  OUTN  VSS   cm    VSS  1
rbias  IBIAS VSS   60k
.ends garnet_rail
