* ------------------------------------------------------------------------------
* top.spice    top level placing the hand-written block
* ------------------------------------------------------------------------------

.subckt top VDD VSS IN OUT
xblk   VDD VSS IN OUT block
cw     OUT VSS 10f
.ends top
