Crossings
=========

Each block's shortest bench was run once at corners that the sign-off
corners do not cross. The corners are set in benches/crossings.toml and
the Source column says which blocks were simulated from their
extracted layout. This file is written by `make crossings`, which ran:

    signoff sim benches/crossings.toml stage startup fold core_gm --corner tt,ss_cold_3v0,ff_hot_3v0,tt_wcs,tt_bcs,ss_bcs,ff_wcs

The table gives the worst figure of each row at each corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold_3v0
     - ff_hot_3v0
     - tt_wcs
     - tt_bcs
     - ss_bcs
     - ff_wcs
     - Source
     - Status
   * - function (dB)
     - 0.1 or less
     - 0.0001541
     - 0.0001967
     - 7.29e-05
     - 0.0002128
     - 9.594e-05
     - 8.071e-05
     - 0.000191
     - extracted input_core, other blocks schematic
     - met on the schematic
   * - startup (us)
     - 10 or less
     - 0.969
     - 0.9711
     - 1.056
     - 1.061
     - 0.8452
     - 1.06
     - 0.3263
     - extracted input_core, other blocks schematic
     - met on the schematic
   * - fold (mV)
     - 1 or less
     - 5.184e-05
     - 0.0001268
     - 8.338e-05
     - 5.146e-05
     - 4.991e-05
     - 9.386e-05
     - 5.402e-05
     - extracted input_core, other blocks schematic
     - met on the schematic
   * - core_gm (mS)
     - 1.15 or more and 2.4 or less
     - 2.173
     - 2.294
     - 2.015
     - 2.173
     - 2.175
     - 1.892
     - 2.443
     - extracted input_core, other blocks schematic
     - missed on the schematic
