garnet_rail closed-loop HD3 testbench
* ------------------------------------------------------------------------------
* hd3.sp    closed-loop HD3 over input common mode
* ------------------------------------------------------------------------------

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ

.include design/garnet_rail.spice
.include benches/fixture.spice
.include benches/start.spice
.include benches/hd3_fixture.spice

.end
