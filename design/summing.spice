* ------------------------------------------------------------------------------
* summing.spice    folded cascode with floating class-AB control
* ------------------------------------------------------------------------------
* Branch currents at mid-rail: 130 uA top source, 50 uA to the NMOS pair,
* 80 uA down the cascodes and the floating pair, 50 uA in from the PMOS
* pair, 95 uA bottom sink and about 40 uA to the CMFB steering sink.

.subckt summing VDD VSS AP AN BP BN GPP GNP GPN GNN VBN VBNC VBP VBPC

* ------------------------------------------------------------------------------
* Top folding sources
* ------------------------------------------------------------------------------
xmtp   AP   VBP  VDD  VDD  sg13_hv_pmos w=130u l=1u   ng=13   ; 13 bias units, 130 uA
xmtn   AN   VBP  VDD  VDD  sg13_hv_pmos w=130u l=1u   ng=13

* ------------------------------------------------------------------------------
* PMOS cascodes
* ------------------------------------------------------------------------------
xmcpp  GPP  VBPC AP   VDD  sg13_hv_pmos w=60u  l=0.5u ng=6    ; 75 uA near 0.8 V, keeps 0.33 V across the top source
xmcpn  GPN  VBPC AN   VDD  sg13_hv_pmos w=60u  l=0.5u ng=6

* ------------------------------------------------------------------------------
* Floating class-AB pairs
* ------------------------------------------------------------------------------
xmabpp GPP  VABN GNP  VSS  sg13_hv_nmos w=20u  l=1u   ng=2    ; matches its copy, long so its Vds matters less
xmabbp GNP  VABP GPP  VDD  sg13_hv_pmos w=40u  l=1u   ng=4    ; matches its copy, long so its Vds matters less
xmabpn GPN  VABN GNN  VSS  sg13_hv_nmos w=20u  l=1u   ng=2
xmabbn GNN  VABP GPN  VDD  sg13_hv_pmos w=40u  l=1u   ng=4

* ------------------------------------------------------------------------------
* NMOS cascodes
* ------------------------------------------------------------------------------
xmcnp  GNP  VBNC BP   VSS  sg13_hv_nmos w=40u  l=1u   ng=4    ; 75 uA near 0.8 V, leaves 0.36 V on the sink
xmcnn  GNN  VBNC BN   VSS  sg13_hv_nmos w=40u  l=1u   ng=4

* ------------------------------------------------------------------------------
* Bottom folding sinks
* ------------------------------------------------------------------------------
xmbp   BP   VBN  VSS  VSS  sg13_hv_nmos w=52u  l=2u   ng=8    ; 95 uA, trimmed so that the CMFB idles balanced
xmbn   BN   VBN  VSS  VSS  sg13_hv_nmos w=52u  l=2u   ng=8

* ------------------------------------------------------------------------------
* Translinear replicas
* ------------------------------------------------------------------------------
* Each stack is a tenth of the output device over a copy of the floating
* device. The replicas sit at about half the drain voltage of the output
* devices, which then run near 12 times the stack current, so the stacks run
* at 32.5 uA for about 400 uA a side. The floating devices are long, because
* their Vds differs most from their copies' and set most of the supply
* dependence.
xmrp1  rp   rp   VDD  VDD  sg13_hv_pmos w=30u  l=0.5u ng=3    ; output PMOS / 10
xmrp2  VABP VABP rp   VDD  sg13_hv_pmos w=40u  l=1u   ng=4    ; floating PMOS copy
xmrps  VABP VBN  VSS  VSS  sg13_hv_nmos w=19.5u l=2u  ng=3    ; 32.5 uA, sets the output quiescent current
xmrn1  rn   rn   VSS  VSS  sg13_hv_nmos w=10u  l=0.5u ng=1    ; output NMOS / 10
xmrn2  VABN VABN rn   VSS  sg13_hv_nmos w=20u  l=1u   ng=2    ; floating NMOS copy
xmrns  VABN VBP  VDD  VDD  sg13_hv_pmos w=32.5u l=1u  ng=4    ; 32.5 uA

.ends summing
