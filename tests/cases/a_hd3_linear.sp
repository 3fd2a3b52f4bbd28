garnet_rail HD3 fixture around an ideal linear stage
* ------------------------------------------------------------------------------
* a_hd3_linear.sp    HD3 fixture floor with a linear stage
* ------------------------------------------------------------------------------
* The stage has 100 dB of gain and one pole at 1 kHz, and holds its output
* common mode at VOCM exactly. The fixture must read -100 dBc or better here.
* tests/test_hd3_deck.py runs it with the bench fixture put in without its
* start guesses, which name nets inside the OTA.

.lib cornerRES.lib res_typ

.subckt garnet_rail VDD VSS INP INN OUTP OUTN VOCM IBIAS
+ NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0
gin    VSS   x     INP  INN  1m
rx     x     VSS   100meg
cx     x     VSS   1.5915p
eoutp  OUTP  VSS   poly(2) VOCM VSS x VSS 0 1 0.5
eoutn  OUTN  VSS   poly(2) VOCM VSS x VSS 0 1 -0.5
rbias  IBIAS VSS   60k
.ends garnet_rail

.include ../../benches/fixture.spice
.include ../../benches/hd3_fixture.spice

.end
