Release
=======

A release is cut only when ``signoff run --release`` ends in SIGNOFF PASS on both configurations, since that mode holds every bar and allows nothing to stand open. The command was run once on each bank, on the tree of commit 1c2e4ea (the code of commit 44f6aff with the crossings study merged): ``signoff run signoff/wake_buffer.toml --release`` and ``signoff run signoff/log_buffer.toml --release``, side by side on the 8-core machine. Both ended in SIGNOFF FAIL. Every check but the fault table passed: lock, drc, lvs, pex, lef, rebuilt and spec (14 of 14 rows of the wake buffer and 11 of 11 of the log buffer, stretch rows included), and goals was not applicable. The fault table caught 6 of its 10 entries on each bank. The wake buffer's fault table took 3090 s and the log buffer's 1001 s, since signoff runs each entry on one core and opened_diode_rail_hold runs the static bench at eleven corners, the cold ones through the rail-current search.

Open items
----------

.. list-table::
   :header-rows: 1
   :widths: 22 34 44

   * - item
     - figure in the release run
     - reason (signoff/pending)
   * - wake_buffer and log_buffer, faults, opened_diode_rail_hold
     - no catch: the static bench stopped at ff -40 C and sf -40 C (wake buffer) and fs -40 C (log buffer) with "the first output rises with its gate faster than the gate itself, so it is no inverter", and signoff counts a row with a run that gave no value as no catch
     - mended since, at commit e098f2a: at those corners the rail sits within a few hundred millivolts of vdd, the half cells of the hold butterfly have no gain left, and the bench now notes the missing butterfly and keeps the hold figure of 0 that the lost bits set. With the fix, ``signoff sim --corner ff_m40,sf_m40 signoff/wake_buffer.toml static`` and ``signoff sim --corner fs_m40 signoff/log_buffer.toml static`` on a copy with tests/faults/opened_diode_rail_hold.patch applied gave 0 mV at all three, with every bit lost, and in the fresh-clone ``.ci/run`` at commit 543753d signoff reported the entry caught on both banks. The entry has no pending row, so CI holds its catch (doc/wake_buffer.rst, Faults)
   * - wake_buffer and log_buffer, faults, opened_diode_hold
     - no catch: the static bench stopped at all eleven corners on its layout checksum
     - the patch cuts the diode's gate from its drain in the layout alone, signoff extract writes no netlist for a layout that fails LVS, so the copy keeps the good bank's reduced rc netlist, which the bench refuses (design review TR1). The same cut is caught by opened_diode_lvs, and the drain cut from the rail in both views by opened_diode_rail_hold
   * - wake_buffer, faults, quarter_width_footer_wake
     - not caught: 0.6604 ns at ss -40 C against 1 ns
     - the footer is not made smaller to catch it (Quarter-width footer, below)
   * - wake_buffer, faults, quarter_width_footer_bitline
     - not caught: 1.028 at fs -40 C against 1.1 (1.016 to 1.028 over the eleven corners)
     - as above
   * - log_buffer, faults, quarter_width_footer_wake
     - not caught: 0.5972 ns at ss -40 C against 1 ns
     - as above
   * - log_buffer, faults, quarter_width_footer_bitline
     - not caught: 1.048 at ss -40 C against 1.1 (1.027 to 1.048)
     - as above
   * - views:wake_buffer, views:log_buffer
     - not run by these configurations
     - tool: signoff's models checks judge neither the leakage nor the pin capacitances of a bank with analog bit lines, and the project's own views-check stands in (doc/wake_buffer.rst, Liberty)
   * - later:decoder_control, later:thick_oxide, later:ihp_sg13g2
     - not built
     - the three later blocks

The figures of every entry that was caught are in the banks' Faults sections. The release run repeated them: pulldown_at_access_width 92.93 mV and 98.06 mV at sf 125 C, rail_short_leakage 100% at tt 27 C, quarter_width_footer_datasheet 0.9799 ns and 0.8756 ns at fs 125 C, and the three LVS entries.

Quarter-width footer
--------------------

The two specification entries of the quarter-width footer stand because the design cannot reach them without being made weaker. The gated-ground device is sized for the project's own wake goal of 0.1 ns, ten times inside the 1 ns limit, and a read's charge comes mostly from the rail's own capacitance, so a footer at a quarter of its width still wakes in well under 1 ns and slows the split by a few percent (design review DR1). The entries were run on every form of the bank, each run an attempt to catch the patch with the bench as it then stood, and none caught it.

.. list-table::
   :header-rows: 1

   * - attempt
     - bank
     - wake at ss -40 C (limit 1 ns)
     - worst split ratio (limit 1.1)
     - run
   * - 1
     - schematic bank, 9 of 35 fingers
     - 0.3686 ns
     - 1.019
     - ``make width-study`` at commit 6518c70
   * - 2
     - capacitance-only extraction
     - 0.486 ns
     - 1.033
     - ``make signoff`` at commit 0a37c78
   * - 3
     - reduced rc extraction
     - 0.6605 ns
     - 1.028
     - ``make signoff`` at commit 5a5b654
   * - 3, again
     - reduced rc extraction
     - 0.6604 ns
     - 1.028
     - the release run above
   * - log buffer
     - reduced rc extraction, 5 of 18 fingers
     - 0.5972 ns
     - 1.048
     - the release run above

The width study (doc/wake_buffer.rst, Footer width) is the analysis behind them. On the schematic bank the wake row is first missed at 2 of 35 fingers, a sixteenth of the width, and the split row is missed at no width down to one finger. Only a footer cut far below a quarter would fail the wake row, and none fails the split row, so the entries cannot be caught at a quarter width without changing the design or its periphery. The bit-line load is the periphery's 15 fF and is not chosen for the fault. The project's own row wake_guarantee catches the same patch at every corner, which the entry quarter_width_footer_datasheet holds in CI.
