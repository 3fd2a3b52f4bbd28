* ------------------------------------------------------------------------------
* block.spice     hand-written mirror block with a child cell
* ------------------------------------------------------------------------------

.subckt unit VDD VSS OUT REF
xmu    s    REF  VSS  VSS  sg13_hv_nmos w=4u  l=2u  ng=2
xsw    OUT  REF  s    VSS  sg13_hv_nmos w=2u  l=0.5u ng=1
.ends unit

.subckt block VDD VSS IN OUT
xmd    IN   IN   VSS  VSS  sg13_hv_nmos w=6u  l=2u  ng=3
xmp    OUT  bias VDD  VDD  sg13_hv_pmos w=20u l=1u  ng=2
xmb    bias bias VDD  VDD  sg13_hv_pmos w=10u l=1u  ng=1
xr     bias VSS  VSS  rppd w=0.5u l=10u b=0
xu     VDD  VSS  OUT  IN   unit
.ends block
