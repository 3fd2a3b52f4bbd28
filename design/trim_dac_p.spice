* ------------------------------------------------------------------------------
* trim_dac_p.spice    5-bit offset trim DAC of the PMOS pair
* ------------------------------------------------------------------------------
* Unit: one 1 um / 2 um PMOS finger at 1/44 of the reference current. A set
* bit sources its current into BN, a clear bit into BP.

.subckt trim_dac_p VDD VSS BP BN REF B4 B3 B2 B1 B0

* ------------------------------------------------------------------------------
* Reference
* ------------------------------------------------------------------------------
xmref  REF  REF VDD VDD sg13_hv_pmos w=44u l=2u ng=44    ; 44 units, sets about 9.5 mV of range at tt

* ------------------------------------------------------------------------------
* Binary sources
* ------------------------------------------------------------------------------
xmu4   s4   REF VDD VDD sg13_hv_pmos w=16u l=2u ng=16    ; 16 units
xmu3   s3   REF VDD VDD sg13_hv_pmos w=8u  l=2u ng=8     ; 8 units
xmu2   s2   REF VDD VDD sg13_hv_pmos w=4u  l=2u ng=4     ; 4 units
xmu1   s1   REF VDD VDD sg13_hv_pmos w=2u  l=2u ng=2     ; 2 units
xmu0   s0   REF VDD VDD sg13_hv_pmos w=1u  l=2u ng=1     ; 1 unit

* ------------------------------------------------------------------------------
* Steering switches
* ------------------------------------------------------------------------------
xsn4   s4   B4  BN  VSS sg13_hv_nmos w=2u  l=0.5u ng=1   ; on for a set bit
xsp4   BP   B4  s4  VDD sg13_hv_pmos w=4u  l=0.5u ng=1   ; on for a clear bit
xsn3   s3   B3  BN  VSS sg13_hv_nmos w=2u  l=0.5u ng=1
xsp3   BP   B3  s3  VDD sg13_hv_pmos w=4u  l=0.5u ng=1
xsn2   s2   B2  BN  VSS sg13_hv_nmos w=2u  l=0.5u ng=1
xsp2   BP   B2  s2  VDD sg13_hv_pmos w=4u  l=0.5u ng=1
xsn1   s1   B1  BN  VSS sg13_hv_nmos w=2u  l=0.5u ng=1
xsp1   BP   B1  s1  VDD sg13_hv_pmos w=4u  l=0.5u ng=1
xsn0   s0   B0  BN  VSS sg13_hv_nmos w=2u  l=0.5u ng=1
xsp0   BP   B0  s0  VDD sg13_hv_pmos w=4u  l=0.5u ng=1

.ends trim_dac_p
