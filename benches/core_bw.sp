garnet-rail core_bw: transconductance bandwidth of the input core into the summing stage
* ------------------------------------------------------------------------------
* core_bw.sp    core transconductance bandwidth into the cascodes
* ------------------------------------------------------------------------------

.include design/bias.spice
.include design/summing.spice

.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias   VDD 0 IBIAS VBN VBNC VBP VBPC VSWN VSWP bias

xdut VDD 0 INP INN AP AN BP BN VBN VBP VSWN VSWP NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 input_core

* ------------------------------------------------------------------------------
* Summing stage as the folded-node load
* ------------------------------------------------------------------------------
xsum VDD 0 AP AN BP BN GPP GNP GPN GNN VBN VBNC VBP VBPC summing

* Wire from the core to the summing stage, as in the top level
Cwap    AP      0       30f
Cwan    AN      0       30f
Cwbp    BP      0       30f
Cwbn    BN      0       30f

* The CMFB steering sinks stand as ideal 40 uA sources. The output gate nodes
* are held at their operating voltages, so their sources take the signal
* current that the cascodes pass on.
Isp     BP      0       40u
Isn     BN      0       40u
Vgpp    GPP     0       {vdd-0.85}
Vgnp    GNP     0       0.84
Vgpn    GPN     0       {vdd-0.85}
Vgnn    GNN     0       0.84

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------
Vcm     cm      0       1.65
Vdp     drive_p cm      dc 0 ac 0.5
Vdn     drive_n cm      dc 0 ac 0.5 180
Rsp     drive_p INP     50
Rsn     drive_n INN     50

.nodeset v(IBIAS)=0.86 v(AP)={vdd-0.42} v(AN)={vdd-0.42} v(BP)=0.35 v(BN)=0.35

* ------------------------------------------------------------------------------
* Bandwidth at three input common modes
* ------------------------------------------------------------------------------
.control
save i(Vgpp) i(Vgnp) i(Vgpn) i(Vgnn)
foreach level 0.9 1.65 2.4
  alter Vcm dc = $level
  ac dec 40 1meg 10g
  let current = i(Vgpp) + i(Vgnp) - i(Vgpn) - i(Vgnn)
  let ratio = mag(current) / mag(current[0])
  meas ac f3db when ratio=0.70711 fall=1
  let gm_lf_ms = 1000*mag(current[0])
  let gm_bw_mhz = f3db / 1e6
  echo "input CM $level V"
  print gm_lf_ms gm_bw_mhz
  destroy all
end
.endc

.end
