garnet-rail core_gm: differential transconductance of the input core
* ------------------------------------------------------------------------------
* core_gm.sp    differential transconductance of the input core
* ------------------------------------------------------------------------------

.include design/bias.spice

.include benches/fixture.spice

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
xbias   VDD 0 IBIAS VBN VBNC VBP VBPC VSWN VSWP bias

xdut VDD 0 INP INN AP AN BP BN VBN VBP VSWN VSWP NTRIM4 NTRIM3 NTRIM2 NTRIM1 NTRIM0
+ PTRIM4 PTRIM3 PTRIM2 PTRIM1 PTRIM0 input_core

* ------------------------------------------------------------------------------
* Folded-node load and inputs
* ------------------------------------------------------------------------------
* The folded nodes sit at their operating voltages in the full OTA, and their
* sources take the signal current.
Vap     AP      0       {vdd-0.42}
Van     AN      0       {vdd-0.42}
Vbp     BP      0       0.35
Vbn     BN      0       0.35

Vcm     cm      0       1.65
Vdp     drive_p cm      dc 0 ac 0.5
Vdn     drive_n cm      dc 0 ac 0.5 180
Rsp     drive_p INP     50
Rsn     drive_n INN     50

.nodeset v(IBIAS)=0.86

* ------------------------------------------------------------------------------
* Transconductance at three input common modes
* ------------------------------------------------------------------------------
* A rise of INP pulls more from AP and feeds less into BP, so both pairs add.
.control
save i(Vap) i(Van) i(Vbp) i(Vbn)
foreach level 0.9 1.65 2.4
  alter Vcm dc = $level
  ac lin 1 1k 1k
  let gm_n_ms = -1000*real(i(Vap) - i(Van))
  let gm_p_ms = -1000*real(i(Vbp) - i(Vbn))
  let gm_ms   = gm_n_ms + gm_p_ms
  echo "input CM $level V"
  print gm_n_ms gm_p_ms gm_ms
  destroy all
end
.endc

.end
