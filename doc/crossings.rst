Crossings
=========

Each block's shortest bench, and the ac bench of the whole OTA, was run
once at corners that the sign-off corners do not cross. The corners are
set in benches/crossings.toml and the Source column says which blocks
were simulated from their extracted layout. The Status column is the
sign-off command's own wording for a simulation run, which says 'on the
schematic' also where the input core is extracted. This file is written
by `make crossings`, which ran:

    signoff sim benches/crossings.toml stage startup fold core_gm ac --corner tt,ss_cold_3v0,ff_hot_3v0,tt_wcs,tt_bcs,ss_bcs,ff_wcs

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
     - 0.0001599
     - 0.0002025
     - 6.709e-05
     - 0.0002186
     - 9.594e-05
     - 8.651e-05
     - 0.0002026
     - extracted input_core, other blocks schematic
     - met on the schematic
   * - startup (us)
     - 10 or less
     - 0.9688
     - 0.971
     - 1.055
     - 1.061
     - 0.8451
     - 1.059
     - 0.3269
     - extracted input_core, other blocks schematic
     - met on the schematic
   * - fold (mV)
     - 1 or less
     - 5.18e-05
     - 0.0001268
     - 8.337e-05
     - 5.165e-05
     - 5.544e-05
     - 9.368e-05
     - 5.4e-05
     - extracted input_core, other blocks schematic
     - met on the schematic
   * - dc_gain (dB)
     - 65 or more
     - 100.3
     - 103
     - 89.01
     - 100.5
     - 99.99
     - 96.51
     - 102.3
     - extracted input_core, other blocks schematic
     - met on the schematic
   * - ugb (MHz)
     - 40 or more
     - 72.94
     - 74.93
     - 67.29
     - 69.01
     - 77.86
     - 65.48
     - 85.61
     - extracted input_core, other blocks schematic
     - met on the schematic
   * - phase_margin (deg)
     - 55 or more
     - 65.83
     - 72.76
     - 57.61
     - 71.56
     - 59.63
     - 56.89
     - 75.14
     - extracted input_core, other blocks schematic
     - met on the schematic
   * - ugb_flatness (%)
     - 15 or less
     - 8.735
     - 10.27
     - 8.852
     - 9.556
     - 8.26
     - 6.995
     - 12.67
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
