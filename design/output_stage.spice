* ------------------------------------------------------------------------------
* output_stage.spice    class-AB outputs with Miller networks
* ------------------------------------------------------------------------------

.subckt output_stage VDD VSS GPP GNP GPN GNN OUTP OUTN

* ------------------------------------------------------------------------------
* Output devices
* ------------------------------------------------------------------------------
xmopp  OUTP GPP  VDD  VDD  sg13_hv_pmos w=300u l=0.5u ng=30   ; 400 uA at 0.8 V, ten times the replica
xmonp  OUTP GNP  VSS  VSS  sg13_hv_nmos w=100u l=0.5u ng=10   ; 400 uA at 0.8 V
xmopn  OUTN GPN  VDD  VDD  sg13_hv_pmos w=300u l=0.5u ng=30
xmonn  OUTN GNN  VSS  VSS  sg13_hv_nmos w=100u l=0.5u ng=10

* ------------------------------------------------------------------------------
* Miller networks
* ------------------------------------------------------------------------------
* rppd 0.75 kOhm in series with 1.8 pF from each output to each gate. The zero
* sits above 1/gm of the output devices, so it adds phase lead at the UGB, and
* stays above the UGB at wcs passives, where a zero near the UGB flattens the
* loop slope and magnifies the core's gm hump in the takeover windows.
xrzpp  OUTP zpp  VSS  rppd w=2u l=5.4u b=0                    ; about 0.75 kOhm, 2.6 to 3 x 1/gm of the outputs at 413 uA
xccpp  zpp  GPP  cap_cmim w=35u l=35u                         ; 1.8 pF
xrznp  OUTP znp  VSS  rppd w=2u l=5.4u b=0
xccnp  znp  GNP  cap_cmim w=35u l=35u
xrzpn  OUTN zpn  VSS  rppd w=2u l=5.4u b=0
xccpn  zpn  GPN  cap_cmim w=35u l=35u
xrznn  OUTN znn  VSS  rppd w=2u l=5.4u b=0
xccnn  znn  GNN  cap_cmim w=35u l=35u

.ends output_stage
