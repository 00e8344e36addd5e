Crossings of the ranges
=======================

The bitcell, the wake buffer and the log buffer are signed off at eleven corners, each of which pairs a process with one supply and one passive corner. tt runs at 1.8 V with typical resistors and capacitors, ss, sf and fs at 1.62 V with them high, and ff at 1.98 V with them low. The specification's ranges allow the other pairings too. Each block's shortest benches were run once at those crossings, outside CI, on the reduced rc netlists that CI signs off and through the same benches of ``signoff sim``. No crossing stands in a configuration that CI runs, since no row that binds there was missed.

Runs
----

Each crossing is one of the configurations' corners with its supply moved by ``--at``, or, for the passives, a corner of its own (Passive corners, below).

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature
     - supply
     - resistors and capacitors
     - corner and supply given to signoff sim
   * - ss_m40 1.98 V
     - ss
     - -40 C
     - 1.98 V
     - high
     - ``--corner ss_m40 --at vdd=1.98``
   * - ss_125 1.98 V
     - ss
     - 125 C
     - 1.98 V
     - high
     - ``--corner ss_125 --at vdd=1.98``
   * - ff_125 1.62 V
     - ff
     - 125 C
     - 1.62 V
     - low
     - ``--corner ff_125 --at vdd=1.62``
   * - ff_m40 1.62 V
     - ff
     - -40 C
     - 1.62 V
     - low
     - ``--corner ff_m40 --at vdd=1.62``
   * - sf_m40 1.98 V
     - sf
     - -40 C
     - 1.98 V
     - high
     - ``--corner sf_m40 --at vdd=1.98``
   * - sf_125 1.98 V
     - sf
     - 125 C
     - 1.98 V
     - high
     - ``--corner sf_125 --at vdd=1.98``
   * - fs_m40 1.98 V
     - fs
     - -40 C
     - 1.98 V
     - high
     - ``--corner fs_m40 --at vdd=1.98``
   * - fs_125 1.98 V
     - fs
     - 125 C
     - 1.98 V
     - high
     - ``--corner fs_125 --at vdd=1.98``
   * - ff_125_rc_high
     - ff
     - 125 C
     - 1.98 V
     - high
     - ``--corner ff_125_rc_high``
   * - ss_m40_rc_low
     - ss
     - -40 C
     - 1.62 V
     - low
     - ``--corner ss_m40_rc_low``

The cell bench of signoff/wake_buffer.toml holds the bitcell, and the static and timing benches of signoff/wake_buffer.toml and signoff/log_buffer.toml hold the banks, at every crossing. The pattern bench ran at ff_125 1.62 V alone for each bank (Pattern bench, below). The passive crossings take signoff/crossings/wake_buffer.toml and signoff/crossings/log_buffer.toml in place of the bank's configuration, and the bank's own ff_125 and ss_m40 corners were run beside them for comparison. Every run had a folder of its own:

.. code-block:: text

   signoff sim CONFIGURATION BENCH --corner CORNER [--at vdd=SUPPLY] --samples 0 -j 1 --out build/crossings/BLOCK/BENCH/CROSSING

BLOCK is bitcell, wake_buffer or log_buffer, and CROSSING is the crossing's name with its supply, as ss_m40_1v98, or the corner's own name. ``--samples 0`` leaves out the two mismatch rows, which the specification holds at tt 27 C with 30 samples. All 62 runs were made on the branch at commit d634ce1, with its tree unchanged while they ran. Its benches, netlists, layouts and reduced rc netlists are those of commit a796ae6, and it adds only the two configurations of the passive crossings and the table writer. Three runs went at once on the 8-core machine, one ngspice thread each, beside another session's runs.

.. list-table::
   :header-rows: 1

   * - block and bench
     - runs
     - time of all runs (s)
     - slowest run (s)
   * - bitcell, cell
     - 12
     - 55
     - 6
   * - wake buffer, static
     - 12
     - 937
     - 89
   * - wake buffer, timing
     - 12
     - 763
     - 77
   * - wake buffer, pattern
     - 1
     - 648
     - 648
   * - log buffer, static
     - 12
     - 410
     - 44
   * - log buffer, timing
     - 12
     - 277
     - 29
   * - log buffer, pattern
     - 1
     - 175
     - 175

The times are those of each ``signoff sim`` command from start to end, netlist preparation included. The 62 runs took 3265 s in all and 1596 s from the first start to the last end.

Every row that the specification holds on a block at every corner is in the block's table below, at every crossing. A row that it binds at named corners only (sleep_leakage at tt_27 and ff_125, wake_time at ss_m40, pattern at tt_27 and ff_125) names them after its limit. ``--corner`` takes the place of each row's corners, so signoff held these rows at every crossing as well, and their figures away from the named corners are reported, not bound. The margin is the distance to the limit as a percentage of the limit, positive where the row is met. A row whose limit is 0, a count of bits, shows met or missed instead.

Passive corners
---------------

signoff writes each run's models as the process section of the kit's combined library with its includes written out. For a corner whose res and cap are low or high it replaces the section's nominal parameter files of resistors and capacitors and its typical rescap files with those of the corner, since the kit pairs its passive corners with typical transistors only. The headers of the wake buffer's static runs at ff_125 and at ff_125_rc_high differ in four includes, and in their first line, which names the corner.

.. code-block:: text

   < .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_low.spice
   < .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_low.spice
   > .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
   > .include /opt/pdk/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
   < .include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low.spice
   < .include /opt/pdk/sky130A/libs.tech/combined/rescap/res_low__cap_low__lin.spice
   > .include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
   > .include /opt/pdk/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice

These files set the sheet and contact resistances of diffusion, poly, local interconnect, metal and vias, the width tolerances of drawn resistors, and the factors that the kit's resistor models, its MiM and vpp capacitor models and the drain and source resistances of its 20 V and g5v0d16v0 drain-extended transistors read. The banks hold sky130_fd_pr__nfet_01v8, nfet_01v8_lvt and pfet_01v8 alone, and the model cards of these three read none of those parameters. The extracted wiring reaches ngspice as R and C elements of fixed value, which no library parameter moves.

``signoff sim --at`` sets vdd, temp and parameters but not res and cap, and each bank's corners tie res and cap to the process. The two passive crossings are therefore corners of two configurations of the study, signoff/crossings/wake_buffer.toml and signoff/crossings/log_buffer.toml, which include the bank's configuration and add ff_125_rc_high (ff, 125 C, 1.98 V, res and cap high) and ss_m40_rc_low (ss, -40 C, 1.62 V, res and cap low). CI runs neither. Every figure of every block at ff_125_rc_high equals the one at ff_125, and every figure at ss_m40_rc_low the one at ss_m40, to the last digit that the benches print.

The static and timing benches' own records in each run folder agree to every digit, Vd included. The tables below give each block at both pairs.

.. include:: crossings_passives_bitcell.rst

.. include:: crossings_passives_wake_buffer.rst

.. include:: crossings_passives_log_buffer.rst

The wiring's own spread is not in any of these runs. signoff extracts the banks with Magic's default extraction style of the kit's technology file, which also offers the styles ngspice(hrhc), ngspice(lrhc), ngspice(hrlc) and ngspice(lrlc) for high and low wiring resistance and capacitance. signoff extract does not choose among them, and no bank was extracted with them.

Bitcell
-------

.. include:: crossings_bitcell.rst

Wake buffer
-----------

.. include:: crossings_wake_buffer.rst

Log buffer
----------

.. include:: crossings_log_buffer.rst

Pattern bench
-------------

The pattern bench ran at ff 125 C on 1.62 V for each bank. This crossing leaves the sleeping cells the least room, since the rail sits near its highest Vd while the supply is at its lowest, so each bank's hold SNM was lowest or next to lowest there (440 mV for the wake buffer, 447.5 mV for the log buffer), and its read SNM was second only to sf 125 C on 1.98 V (222.1 mV and 221.9 mV). Leakage is highest on fast transistors at 125 C, so each of the bench's 40 sleeps of 4 ms settles at Vd. The crossing is also the pattern row's own ff_125 corner at the other end of the supply range. At ss -40 C on 1.98 V, the other candidate, the higher supply raised each bank's hold and read SNM and write trip above those of its ss_m40 corner, which sign-off already holds.

Both banks read every bit back. The wake buffer's sleeps ended with the rail at 0.4182 V against the bench's Vd of 0.4205 V (0.56% short at the worst, inverse sleep 2), and its first read split by 100 mV in 34.4 ps. The log buffer's ended at 0.3944 V to 0.3946 V against 0.3926 V (0.49% above at the worst, inverse sleep 19), with its first read splitting in 25.3 ps.

Thin margins and misses
-----------------------

No bench stopped at any crossing, and no bit was read wrong in any timing or pattern run. The figures with less than 20% of margin at a crossing are these.

- bitline_split keeps 7.1% to 7.8% of margin in the wake buffer and 5.5% to 6.9% in the log buffer at every crossing, as at the eleven corners, because the ratio cannot fall below 1 against its limit of 1.1. The worst is 1.04 for the log buffer at ss_m40_rc_low, the same as at its ss_m40 corner, which uses 40% of the allowed excess. Among the supply crossings the worst is 1.035 at ff_m40 1.62 V.
- sleep_leakage is missed at fs_125 1.98 V in both banks, 54.66% for the wake buffer and 54.86% for the log buffer, against 50%. The specification binds this row at tt_27 and ff_125 only, and there it is met with 58.0% of margin or more at ff_125 1.62 V and ff_125_rc_high. At the fs_125 corner itself, on 1.62 V, the ratio is 60.9% and 61.04% (the wake buffer's datasheet, Results on the extracted bank, and the log buffer's, Results, both from make signoff at commit 5a5b654), so the crossing is better than a corner that sign-off already runs. The design's goal of a ratio under 50% at every corner ("Diode-footed retention bank", Sizing tool) is missed at fs_125 on either supply and at ss_125 on 1.62 V.
- sleep_leakage at ss_125 1.98 V is 49.31% for the wake buffer and 49.24% for the log buffer, 1.4% and 1.5% of margin, at a corner where the row does not bind either. At ss_125 on 1.62 V it is 60.71% and 60.69% in the same datasheet runs.

Every other figure with a limit kept more than 20% of margin at every crossing.

Tables
------

The tables are generated by ``footer crossings`` from the runs' folders, which reads each run's spec/values.csv and the header and log of each bench run beside it, and the rows and limits of the configuration:

.. code-block:: text

   run="the signoff sim runs of the crossings study at commit d634ce1"
   python3 -m footer crossings build/crossings/bitcell/cell/{ss_m40_1v98,ss_125_1v98,ff_125_1v62,ff_m40_1v62,sf_m40_1v98,sf_125_1v98,fs_m40_1v98,fs_125_1v98,ff_125_rc_high,ss_m40_rc_low} --config signoff/wake_buffer.toml --cell bitcell --run "$run" --output doc/crossings_bitcell.rst
   for bank in wake_buffer log_buffer; do
     python3 -m footer crossings build/crossings/$bank/{static,timing}/{ss_m40_1v98,ss_125_1v98,ff_125_1v62,ff_m40_1v62,sf_m40_1v98,sf_125_1v98,fs_m40_1v98,fs_125_1v98,ff_125_rc_high,ss_m40_rc_low} build/crossings/$bank/pattern/ff_125_1v62 --config signoff/$bank.toml --cell $bank --run "$run" --output doc/crossings_$bank.rst
   done
   python3 -m footer crossings build/crossings/bitcell/cell/{ff_125,ff_125_rc_high,ss_m40,ss_m40_rc_low} --config signoff/wake_buffer.toml --cell bitcell --run "$run" --output doc/crossings_passives_bitcell.rst
   for bank in wake_buffer log_buffer; do
     python3 -m footer crossings build/crossings/$bank/{static,timing}/{ff_125,ff_125_rc_high,ss_m40,ss_m40_rc_low} --config signoff/$bank.toml --cell $bank --run "$run" --output doc/crossings_passives_$bank.rst
   done

What a release still lacks, from ``signoff run --release`` on both configurations, is in doc/release.rst.
