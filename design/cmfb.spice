* ------------------------------------------------------------------------------
* cmfb.spice    output common-mode sense and error amplifier
* ------------------------------------------------------------------------------

.subckt cmfb VDD VSS OUTP OUTN VOCM BP BN VBP

* ------------------------------------------------------------------------------
* Sense network
* ------------------------------------------------------------------------------
xrsp   OUTP vcms VSS  rppd w=0.5u l=385u b=0                 ; 200 kOhm, 8 uA worst-case load on a 1.6 V swing
xrsn   OUTN vcms VSS  rppd w=0.5u l=385u b=0
xcsp   OUTP vcms cap_cmim w=14u l=14u                        ; 0.3 pF, zero that cancels the sense pole
xcsn   OUTN vcms cap_cmim w=14u l=14u

* ------------------------------------------------------------------------------
* Error amplifier
* ------------------------------------------------------------------------------
xmt    tail VBP  VDD  VDD  sg13_hv_pmos w=40u  l=1u   ng=4    ; 4 bias units, 40 uA
xms    sink vcms tail tail sg13_hv_pmos w=40u  l=1u   ng=4    ; gm/Id near 9 at 22 uA
xmr    ref  VOCM tail tail sg13_hv_pmos w=40u  l=1u   ng=4
xmds   sink sink VSS  VSS  sg13_hv_nmos w=12u  l=2u   ng=2    ; diode, the low-impedance steering node
xmdr   ref  ref  VSS  VSS  sg13_hv_nmos w=12u  l=2u   ng=2

* ------------------------------------------------------------------------------
* Steering sinks
* ------------------------------------------------------------------------------
* A high output common mode lowers the sink current, which lifts the
* output gate nodes and pulls both outputs down.
xmsp   BP   sink VSS  VSS  sg13_hv_nmos w=24u  l=2u   ng=4    ; 40 uA nominal, 0 to 80 uA
xmsn   BN   sink VSS  VSS  sg13_hv_nmos w=24u  l=2u   ng=4

* ------------------------------------------------------------------------------
* DC servo
* ------------------------------------------------------------------------------
* The steering path alone leaves an output CM error of the branch imbalance
* over its transconductance, up to 15 mV over the input range. A slow
* integrator on the same error pulls a small current out of the steering
* diode and removes it at DC. Its zero sits near 1 MHz, well below the CM
* crossover. A zero eight times lower gained 4 degrees of CM margin at the
* fast corners but slowed start-up past 10 us, so it was not kept.
xmvt   vtail VBP  VDD  VDD  sg13_hv_pmos w=10u  l=1u   ng=1    ; 1 bias unit, 10 uA
xmvs   vdio vcms vtail vtail sg13_hv_pmos w=10u l=1u   ng=1
xmvr   servo VOCM vtail vtail sg13_hv_pmos w=10u l=1u  ng=1
xmvd   vdio vdio VSS  VSS  sg13_hv_nmos w=12u  l=4u   ng=2    ; mirror load, long to keep the systematic offset low
xmvm   servo vdio VSS  VSS  sg13_hv_nmos w=12u  l=4u   ng=2
xcint  servo VSS  cap_cmim w=42.8u l=42.8u                    ; 2.75 pF, scaled with the root of the xmvx width to hold the zero
xmvx   sink servo VSS  VSS  sg13_hv_nmos w=2u   l=8u   ng=1    ; about 2 uA, long for a low transconductance, wide enough to stay saturated at 6 uA

.ends cmfb
