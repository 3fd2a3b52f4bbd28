* ------------------------------------------------------------------------------
* bias.spice    wide-swing cascode bias for garnet-rail
* ------------------------------------------------------------------------------
* NMOS current unit: one 6 um / 2 um finger at 10 uA (VBN near 0.85 V).
* PMOS current unit: one 10 um / 1 um finger at 10 uA (VBP near VDD - 0.9 V).
* The two feeds that carry IBIAS into the references are left uncascoded, so
* the chain has no zero-current state and needs no start-up circuit.

.subckt bias VDD VSS IBIAS VBN VBNC VBP VBPC VSWN VSWP

* ------------------------------------------------------------------------------
* Input diode and PMOS reference
* ------------------------------------------------------------------------------
xmn_in    IBIAS IBIAS VSS   VSS   sg13_hv_nmos w=6u  l=2u   ng=1   ; pin diode, unit density
xmn_cp    VBP   IBIAS VSS   VSS   sg13_hv_nmos w=12u l=4u   ng=2   ; 1:1 copy, long L for the large Vds
xmpc_ref  VBP   VBPC  pref  VDD   sg13_hv_pmos w=10u l=0.5u ng=1   ; Sooch cascode
xmp_ref   pref  VBP   VDD   VDD   sg13_hv_pmos w=10u l=1u   ng=1   ; unit source

* ------------------------------------------------------------------------------
* NMOS reference
* ------------------------------------------------------------------------------
xmp_n     VBN   VBP   VDD   VDD   sg13_hv_pmos w=10u l=1u   ng=1   ; 10 uA feed, uncascoded
xmnc_ref  VBN   VBNC  nref  VSS   sg13_hv_nmos w=12u l=1u   ng=2   ; Sooch cascode, wide so that nref sits near 0.42 V
xmn_ref   nref  VBN   VSS   VSS   sg13_hv_nmos w=6u  l=2u   ng=1   ; unit sink

* ------------------------------------------------------------------------------
* Cascode gates
* ------------------------------------------------------------------------------
* VBNC is a diode at five times the density of the NMOS cascodes over 0.15 V
* of rppd. A weak diode alone held VBNC near 1.25 V at every corner, so BP
* fell with the cascode threshold and the sinks on BP lost their margin at
* the cold corners. A diode at the cascodes' own density would hold BP flat
* instead and starve the sinks at ff_hot, where their vdsat is largest.
xmp_bnc   VBNC  VBP   VDD   VDD   sg13_hv_pmos w=10u l=1u   ng=1   ; 10 uA feed
xmn_bnc   VBNC  VBNC  nbnc  VSS   sg13_hv_nmos w=2u  l=2u   ng=1   ; VBNC near 1.27 V
xr_bnc    nbnc  VSS   VSS   rppd  w=0.5u l=27u b=0                  ; 14 kOhm, BP near 0.36 V
xmn_bpc   VBPC  VBN   VSS   VSS   sg13_hv_nmos w=6u  l=2u   ng=1   ; 10 uA pull
xmp_bpc   VBPC  VBPC  VDD   VDD   sg13_hv_pmos w=4.25u l=2u  ng=1   ; weak diode, VBPC near VDD - 1.27 V, AP near VDD - 0.33 V

* ------------------------------------------------------------------------------
* Pair switch references
* ------------------------------------------------------------------------------
* Each reference is one unit diode plus 0.34 V across an rppd. Two stacked
* diodes track the threshold twice, so at ss, 3.0 V, -40 C the two switch
* windows overlapped and both pairs were off at mid-rail.
xmp_swn   VSWN  VBP   VDD   VDD   sg13_hv_pmos w=10u l=1u   ng=1   ; 10 uA feed
xr_swn    VSWN  nswn  VSS   rppd  w=0.5u l=61u b=0                  ; 32 kOhm, 0.32 V, keeps the NMOS tail saturated through the takeover
xmn_swn   nswn  nswn  VSS   VSS   sg13_hv_nmos w=6u  l=2u   ng=1   ; unit diode, VSWN near 1.21 V
xmn_swp   VSWP  VBN   VSS   VSS   sg13_hv_nmos w=6u  l=2u   ng=1   ; 10 uA pull
xr_swp    nswp  VSWP  VSS   rppd  w=0.5u l=48u b=0
xmp_swp   nswp  nswp  VDD   VDD   sg13_hv_pmos w=10u l=1u   ng=1   ; unit diode, VSWP near VDD - 1.15 V

.ends bias
