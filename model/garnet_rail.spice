* ------------------------------------------------------------------------------
* garnet_rail.spice    Verilog-A model behind the pins of garnet_rail
* ------------------------------------------------------------------------------

* The deck defines the model card garnet_rail_model with the fitted parameters
* and loads build/garnet_rail.osdi. IBIAS ends in a resistor at the bias
* diode's voltage, and the trim pins are left open because the trimmed offset
* is a parameter.
.subckt garnet_rail VDD VSS INP INN OUTP OUTN VOCM IBIAS
+ NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0
nota    VDD VSS INP INN OUTP OUTN VOCM garnet_rail_model
rbias   IBIAS VSS 86k
.ends garnet_rail
