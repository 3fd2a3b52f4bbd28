* ------------------------------------------------------------------------------
* b_output_devices.spice    stand-in with known output device currents
* ------------------------------------------------------------------------------
* Each output device is a kit hv MOS diode fed by a current that follows the
* supply: 110 uA at 3.3 V and +20 % (PMOS) or +10 % (NMOS) from 3.0 to 3.6 V.
* The outputs themselves are ideal and sit at VOCM.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ

.subckt output_stage VDD VSS
xmopp  dpp  dpp  VDD  VDD  sg13_hv_pmos w=10u l=0.5u ng=1
xmopn  dpn  dpn  VDD  VDD  sg13_hv_pmos w=10u l=0.5u ng=1
xmonp  dnp  dnp  VSS  VSS  sg13_hv_nmos w=5u  l=0.5u ng=1
xmonn  dnn  dnn  VSS  VSS  sg13_hv_nmos w=5u  l=0.5u ng=1
Bpp    dpp  VSS  I=100u*V(VDD)/3
Bpn    dpn  VSS  I=100u*V(VDD)/3
Bnp    VDD  dnp  I=100u*(1 + (V(VDD) - 3)/6)
Bnn    VDD  dnn  I=100u*(1 + (V(VDD) - 3)/6)
.ends output_stage

.subckt garnet_rail VDD VSS INP INN OUTP OUTN VOCM IBIAS
+ NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0
xout   VDD   VSS   output_stage
eoutp  OUTP  VSS   VOCM VSS 1
eoutn  OUTN  VSS   VOCM VSS 1
rbias  IBIAS VSS   60k
.ends garnet_rail
