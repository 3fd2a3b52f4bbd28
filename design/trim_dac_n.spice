* ------------------------------------------------------------------------------
* trim_dac_n.spice    5-bit offset trim DAC of the NMOS pair
* ------------------------------------------------------------------------------
* Unit: one 1 um / 4 um NMOS finger at 1/36 of the reference current. A set
* bit sinks its current from AP, a clear bit from AN, through a complementary
* pair of switches that share the bit's gate line, so no inverter is needed.

.subckt trim_dac_n VDD VSS AP AN REF B4 B3 B2 B1 B0

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
xmref  REF  REF VSS VSS sg13_hv_nmos w=36u l=4u ng=36    ; 36 units, sets about 9.5 mV of range at tt

* ------------------------------------------------------------------------------
* Binary sinks
* ------------------------------------------------------------------------------
xmu4   s4   REF VSS VSS sg13_hv_nmos w=16u l=4u ng=16    ; 16 units
xmu3   s3   REF VSS VSS sg13_hv_nmos w=8u  l=4u ng=8     ; 8 units
xmu2   s2   REF VSS VSS sg13_hv_nmos w=4u  l=4u ng=4     ; 4 units
xmu1   s1   REF VSS VSS sg13_hv_nmos w=2u  l=4u ng=2     ; 2 units
xmu0   s0   REF VSS VSS sg13_hv_nmos w=1u  l=4u ng=1     ; 1 unit

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
xsn4   AP   B4  s4  VSS sg13_hv_nmos w=2u  l=0.5u ng=1   ; on for a set bit
xsp4   s4   B4  AN  VDD sg13_hv_pmos w=4u  l=0.5u ng=1   ; on for a clear bit
xsn3   AP   B3  s3  VSS sg13_hv_nmos w=2u  l=0.5u ng=1
xsp3   s3   B3  AN  VDD sg13_hv_pmos w=4u  l=0.5u ng=1
xsn2   AP   B2  s2  VSS sg13_hv_nmos w=2u  l=0.5u ng=1
xsp2   s2   B2  AN  VDD sg13_hv_pmos w=4u  l=0.5u ng=1
xsn1   AP   B1  s1  VSS sg13_hv_nmos w=2u  l=0.5u ng=1
xsp1   s1   B1  AN  VDD sg13_hv_pmos w=4u  l=0.5u ng=1
xsn0   AP   B0  s0  VSS sg13_hv_nmos w=2u  l=0.5u ng=1
xsp0   s0   B0  AN  VDD sg13_hv_pmos w=4u  l=0.5u ng=1

.ends trim_dac_n
