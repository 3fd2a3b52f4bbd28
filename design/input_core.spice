* ------------------------------------------------------------------------------
* input_core.spice    complementary pairs with current-switch constant gm
* ------------------------------------------------------------------------------
* Drains of INP-side devices go to the P-side folded nodes (AP, BP).
* Mirror units: NMOS 6 um / 2 um finger and PMOS 10 um / 1 um finger, 10 uA each
* at full steering. The steering ratios r_n and r_p are set by simulation.

.subckt input_core VDD VSS INP INN AP AN BP BN VBN VBP VSWN VSWP
+ NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0 PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0

* ------------------------------------------------------------------------------
* NMOS pair and tail
* ------------------------------------------------------------------------------
xmn1   AP   INP  tn   VSS  sg13_hv_nmos w=160u l=1u   ng=16   ; gm/Id near 17 at 61 uA at mid-rail, 160 um2 for matching
xmn2   AN   INN  tn   VSS  sg13_hv_nmos w=160u l=1u   ng=16
xmnt   tn   VBN  VSS  VSS  sg13_hv_nmos w=120u l=4u   ng=12   ; 120 uA tail, long for output resistance

* ------------------------------------------------------------------------------
* PMOS pair and tail
* ------------------------------------------------------------------------------
* The pair sits in its own well tied to the tail node, to avoid body effect.
xmp1   BP   INP  tp   tp   sg13_hv_pmos w=160u l=0.5u ng=16   ; gm/Id near 15 at 50 uA, 80 um2
xmp2   BN   INN  tp   tp   sg13_hv_pmos w=160u l=0.5u ng=16
xmpt   tp   VBP  VDD  VDD  sg13_hv_pmos w=100u l=1u   ng=10   ; 100 uA tail

* ------------------------------------------------------------------------------
* Current switches
* ------------------------------------------------------------------------------
xmswn  dswn swn  tn   VSS  sg13_hv_nmos w=160u l=1u   ng=16   ; takes the NMOS tail at low CM
xmswp  dswp swp  tp   tp   sg13_hv_pmos w=160u l=0.5u ng=16   ; takes the PMOS tail at high CM

* Above the filter corner each switch gate follows its pair's gates, so a
* CM step at the inputs cannot move tail current faster than the steering
* mirrors can balance it. The NMOS switch gate is driven from the inputs, not
* from tn, because the switch's body effect would still let tn move its
* current, and that closed a positive CM loop in the N takeover. The PMOS
* switch shares its well with the pair and needs only the tail node.
xrswn  VSWN swn  VSS  rppd w=0.5u l=580u b=0                   ; 300 kOhm, corner near 0.25 MHz
xcswn1 INP  swn  cap_cmim w=25.5u l=25.5u                      ; 1 pF, differential input cancels at swn
xcswn2 INN  swn  cap_cmim w=25.5u l=25.5u
xrswp  swp  VSWP VSS  rppd w=0.5u l=290u b=0
xcswp  tp   swp  cap_cmim w=36u l=36u

* ------------------------------------------------------------------------------
* Steering N to P
* ------------------------------------------------------------------------------
* The two switches form a loop of gain r_n r_p f_n f_p through the tails.
* The switch references leave a gap between the two windows at every corner,
* so the loop gain stays far below one and the DC state is unique.
xmpd1  dswn dswn VDD  VDD  sg13_hv_pmos w=100u l=1u   ng=10   ; diode, Is_n up to 120 uA
xmps1  tp   dswn VDD  VDD  sg13_hv_pmos w=250u l=1u   ng=25   ; r_n = 2.5 into the PMOS tail, set by UGB flatness
xmpc1  dn2  dswn VDD  VDD  sg13_hv_pmos w=50u  l=1u   ng=5    ; Is_n / 2 to the balance diode
xmpc2  dn3  dswn VDD  VDD  sg13_hv_pmos w=21.6u l=1u  ng=3    ; Is_n x 0.22 to the AP balance diode
xmnd2  dn2  dn2  VSS  VSS  sg13_hv_nmos w=22.5u l=1.5u ng=5    ; balance diode, 1.5 um for CM margin, since 1 um lost the output CM at ss_cold
xmnbp  BP   dn2  VSS  VSS  sg13_hv_nmos w=62.3u l=1.5u ng=9    ; r_n x Is_n / 2 and the DAC P growth, set by simulation
xmnbn  BN   dn2  VSS  VSS  sg13_hv_nmos w=62.3u l=1.5u ng=9
xmnrn  refn dn2  VSS  VSS  sg13_hv_nmos w=5.4u l=1.5u ng=1    ; Is_n / 10 plus 20 %, so the reference is surely off at low CM
xmnrp  refp dn2  VSS  VSS  sg13_hv_nmos w=4.5u l=1.5u ng=1    ; Is_n / 10 into the DAC P reference

* AP balance
* The copies that AP and AN lose have their own diode and 0.66 V of source
* degeneration (gm Rs near 4), because their mismatch at the PMOS trim point
* is carried into mid-rail by the DAC P. A resistor on dn2 would take the
* headroom of xmnbp on BP.
xmnd3  dn3  dn3  sn3  VSS  sg13_hv_nmos w=9u   l=1.5u ng=2    ; 26 uA at low CM, 2.5 times the resistor of xmnap
xmnap  AP   dn3  snap VSS  sg13_hv_nmos w=22.5u l=1.5u ng=5    ; Is_n / 2, the current AP loses
xmnan  AN   dn3  snan VSS  sg13_hv_nmos w=22.5u l=1.5u ng=5
xrnd3  sn3  VSS  VSS  rppd w=1.5u l=144u b=0                   ; 25 kOhm, 0.65 V at 26 uA
xrnap  snap VSS  VSS  rppd w=1.5u l=57.6u b=0                  ; 10 kOhm, 0.66 V at 66 uA
xrnan  snan VSS  VSS  rppd w=1.5u l=57.6u b=0

* ------------------------------------------------------------------------------
* Steering P to N
* ------------------------------------------------------------------------------
xmnd1  dswp dswp VSS  VSS  sg13_hv_nmos w=120u l=4u   ng=12   ; diode, Is_p up to 110 uA
xmns1  tn   dswp VSS  VSS  sg13_hv_nmos w=286u l=4u   ng=29   ; r_p = 2.39 into the NMOS tail, set by UGB flatness at the cold corners
xmnc1  dp2  dswp VSS  VSS  sg13_hv_nmos w=60u  l=4u   ng=6    ; Is_p / 2 to the balance diode
xmnc2  dp3  dswp VSS  VSS  sg13_hv_nmos w=25.8u l=4u  ng=3    ; Is_p x 0.22 to the BP balance diode
xmpd2  dp2  dp2  VDD  VDD  sg13_hv_pmos w=50u  l=1u   ng=10   ; balance diode, 55 uA at high CM, W and L doubled with its family
xmpap  AP   dp2  VDD  VDD  sg13_hv_pmos w=122u l=1u   ng=24   ; r_p x Is_p / 2 and the DAC N growth, 135 uA, 122 um2 for matching
xmpan  AN   dp2  VDD  VDD  sg13_hv_pmos w=122u l=1u   ng=24
xmprn  refn dp2  VDD  VDD  sg13_hv_pmos w=10u  l=1u   ng=2    ; Is_p / 10 into the DAC N reference
xmprp  refp dp2  VDD  VDD  sg13_hv_pmos w=12u  l=1u   ng=4    ; Is_p / 10 plus 20 %, so the reference is surely off at high CM

* BP balance
* Degenerated like the AP balance, for the same reason at the NMOS trim point.
xmpd3  dp3  dp3  sp3  VDD  sg13_hv_pmos w=10u  l=0.5u ng=2    ; 24 uA at high CM, 2.5 times the resistor of xmpbp
xmpbp  BP   dp3  spbp VDD  sg13_hv_pmos w=25u  l=0.5u ng=5    ; Is_p / 2, the current BP loses, gm Rs near 4 at 60 uA
xmpbn  BN   dp3  spbn VDD  sg13_hv_pmos w=25u  l=0.5u ng=5
xrpd3  VDD  sp3  VSS  rppd w=1.5u l=144u b=0                   ; 25 kOhm, 0.6 V at 24 uA
xrpbp  VDD  spbp VSS  rppd w=1.5u l=57.6u b=0                  ; 10 kOhm, 0.6 V at 60 uA
xrpbn  VDD  spbn VSS  rppd w=1.5u l=57.6u b=0

* ------------------------------------------------------------------------------
* Steering bleeds
* ------------------------------------------------------------------------------
* Each switch diode idles at zero current while its switch is off, and a diode
* with no current is a node that Newton cannot place (the operating point was
* lost at ss, 3.0 V, -40 C). A bleed of 0.5 % of the tail keeps both diodes,
* and the balance diodes behind them, conducting. Its copies stay under the
* 2 % that the steering review allows uncancelled: about 1.6 uA into the
* other tail and 0.08 uA into a DAC reference at mid-rail.
xmbln  dswn VBN  VSS  VSS  sg13_hv_nmos w=0.6u l=4u   ng=1    ; 0.6 uA, xmnt width / 200 at its length
xmblp  dswp VBP  VDD  VDD  sg13_hv_pmos w=0.5u l=1u   ng=1    ; 0.7 uA, xmpt width / 200 at its length

* ------------------------------------------------------------------------------
* DAC references
* ------------------------------------------------------------------------------
* Each reference is its own tail less the switched part plus a copy of what the
* other switch takes, at 1/10 scale, so it is zero while its pair is off.
xmtrn  refn VBP  VDD  VDD  sg13_hv_pmos w=10u  l=1u   ng=1    ; I_tail / 10 into the DAC N reference
xmtrp  refp VBN  VSS  VSS  sg13_hv_nmos w=6u   l=2u   ng=1    ; I_tail / 10 out of the DAC P reference

* ------------------------------------------------------------------------------
* Mid-rail pedestal
* ------------------------------------------------------------------------------
* A tail copy less both switch currents flows only while both pairs conduct.
* Sunk from AN it raises the mid-rail offset by 0.37 mV, the mean that the two
* sign-only searches leave there, and it is off at both trim points, so no
* code absorbs it. A pedestal inside a DAC would scale with that DAC's own
* reference and be absorbed.
xmtrm  refm VBP  VDD  VDD  sg13_hv_pmos w=2.5u l=1u   ng=1    ; I_tail / 40
xmnrm  refm dn2  VSS  VSS  sg13_hv_nmos w=1.7u l=1.5u ng=1    ; 1.5 Is_n / 40, surely off at low CM
xmnsm  refm dswp VSS  VSS  sg13_hv_nmos w=4.5u l=4u   ng=1    ; 1.5 Is_p / 40, surely off at high CM
xmndm  refm refm VSS  VSS  sg13_hv_nmos w=9u   l=4u   ng=9    ; 2.5 uA at mid-rail
xmnpd  AN   refm VSS  VSS  sg13_hv_nmos w=2u   l=4u   ng=2    ; 0.66 uA at mid-rail

xdacn  VDD VSS AP AN refn NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0 trim_dac_n
xdacp  VDD VSS BP BN refp PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 trim_dac_p

.ends input_core
