Design review
=============

The findings DR1 to DR10 come from "Design review of the plan", which worked them out by hand calculation and short schematic-level ngspice runs with the kit's combined models, before any design work. SR1 comes from a later reading of the plan and the specification, in which nothing was simulated, and was checked here with the run given below. TR1 to TR5 come from the third review, which read the plan's changes after the bank layout (the reduced rc netlist, the datasheet's wake row, the second form of the opened diode, the views and the pattern bench's sleeps) with the measured figures of the capacitance-only bank and of one rc run, and simulated nothing. FR1 to FR5 come from the fourth review, which read the plan's changes after both banks landed (the sleep point from the rail's current, row-decoder control, the 3.3 V variant, the SG13G2 port and the budget for five configurations) with short ngspice runs of its own on single devices and schematic banks, and extracted nothing. Each row gives the failing case, its severity, the fix (or the reason for none) and the test or run that covers it. Where the part that covers a finding is not built yet, the row names that part, and its item stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - A quarter-width gated-ground device (16 um) still wakes in about 0.13 ns and slows a 100 mV split by under 1.08x, so it fails neither the 1 ns wake row nor the 1.10 split row.
     - high
     - Two fault entries, quarter_width_footer_wake and quarter_width_footer_bitline. The design is not weakened to catch them, and an entry that is not caught stays a listed miss with this calculation. The bit-line load is the periphery's 15 fF.
     - Both entries run in signoff run on the schematic bank through tests/faults/quarter_width_footer.patch (9 of 35 fingers) and the timing bench, and the footer-width study (``make width-study``, doc/wake_buffer.rst, Footer width) gives the whole table of wake time and split ratio against width. Neither is caught, and both stand in signoff/pending as listed misses: the 9-finger bank wakes in 0.369 ns at ss -40 C and splits at 1.019 at worst, and the wake row first fails at 2 fingers. The hand check of the wake time is tests/test_timing_second_simulation.py, test_wake_time_matches_the_wake_integral (the sizing tool's integral against the timing bench at ss -40 C, within 20%).
   * - DR2
     - Under a layout fault only the nets labelled in the top cell keep their names. ngspice accepts a nodeset on a missing node without a word, so a bench that finds cells by name solves a bank with no stored data.
     - high
     - The benches find each 6T cell by its cross-coupled gate and drain pairs, use only port names, fail when a nodeset node is missing, and give an SNM of 0 when a cell has lost its data.
     - The cell finder on a netlist with coordinate net names (test_coordinate_names_give_the_same_cell and test_coordinate_names_measure_the_same), the runner's nodeset tests (test_a_nodeset_off_the_deck_fails_before_the_run, test_a_nodeset_that_ngspice_drops_fails) and the cell bench on the extracted bitcell in signoff run. The static bench reads the bank only through its ports and the cells it finds, checks every nodeset node before each run, and prints an SNM of 0 with the count of lost bits: tests/test_static_bench.py, test_a_bank_that_loses_its_data_gives_zero (a 4x2 bank without its diode at ff 125 C). opened_diode_hold runs on the extracted bank in ``make signoff`` at commit 0a37c78 and gets its netlist even though LVS fails; the bench finds all 256 cells and gives an SNM of 0 at seven corners, but at ff -40 C and fs -40 C the floating gate leaves the sleep point to gmin (Vd moves by 64% and 16% as gmin falls tenfold), the bench refuses it, and the row's error counts as no catch. Since the bank is signed off on its reduced rc netlist, a layout that fails LVS gets no netlist of its own (signoff extract writes none), and the benches stop on the good netlist's layout checksum (TR1). The drain cut from the rail in both views (tests/faults/opened_diode_rail_hold.patch) gives the bench a netlist, and every bit is lost at seven corners, and at the cold corners where ngspice finds no settled operating point for it the static bench takes the sleep point from the rail's net current (FR2), so the entry opened_diode_rail_hold runs in CI on both banks and is caught by the hold row (doc/wake_buffer.rst, Faults). Pending: wake_buffer:faults:opened_diode_hold (doc/wake_buffer.rst, Faults).
   * - DR3
     - Blanket pending rows such as wake_buffer:faults let a later failure hide under a row that is already failing, so CI stays green with SIGNOFF OPEN.
     - high
     - The locked list holds one row for each specification row and fault entry, and rows are narrowed to the items still failing as each part lands.
     - signoff/pending holds one row per item, and the rows of the wake buffer's met specification rows are gone from it. In a clone of commit 748abe6 with tests/faults/pulldown_at_access_width.patch applied to the product itself, ``signoff run signoff/wake_buffer.toml`` failed its spec group on read_snm (96.61 mV at sf_125 against 120 mV), a row that main meets and that no pending row covers, and ended in SIGNOFF FAIL with exit status 1 (the copy lay outside the folder beside ../shared, so its lock check was not applicable), so ``make test`` and with it ``.ci/run`` exit non-zero on such a change. The same clone failed drc, since the bitcell's layout script draws the narrower pull-down with contact errors.
   * - DR4
     - A rail short drawn in the layout alone stops extraction, so the leakage row ends in an error rather than a catch, and one fault entry names one check while the four faults aim at seven.
     - high
     - Seven named fault entries. rail_short_leakage shorts the rail in both the schematic and the layout, and rail_short_lvs in the layout only.
     - Seven entries in signoff/wake_buffer.toml, each with its own check, and two more since (opened_diode_rail_lvs and quarter_width_footer_datasheet, doc/wake_buffer.rst, Faults). In ``make signoff`` at commit 0a37c78 (report.json, faults) rail_short_leakage (tests/faults/rail_short_leakage.patch, a poly resistor from vgnd to vss in both the footer schematic and its layout, so LVS matches and a netlist is written) is caught by spec:sleep_leakage at 100%, rail_short_lvs (tests/faults/rail_short_lvs.patch, a met1 bridge in the layout only) and opened_diode_lvs are caught by lvs, and pulldown_at_access_width by spec:read_snm (96.61 mV at sf 125 C). opened_diode_hold and both quarter-width entries are listed misses (doc/wake_buffer.rst, Faults). A label that joins vgnd to vss stops xschem's netlister, and a metal resistor crashed Magic's extraction with resistance in a scratch copy, hence the poly resistor.
   * - DR5
     - The extracted 16x16 bank costs about 35 s of CPU and 1.2 GB to load, and one bench per row would need about 125 CPU minutes a configuration.
     - high
     - Four benches that load the bank once per corner and use alter and alterparam between measurements, about 90 loads per bank. CI prints its load count and wall time.
     - The static bench loads the bank once per corner and per sample and makes every bank measurement of that corner in one ngspice session. CI prints the loads and the bench time after signoff run (``python3 -m footer runs``, doc/wake_buffer.rst, Cost) and its own wall time. ``.ci/run`` on a fresh clone of commit a855740 under ``taskset -c 0,1`` took 1680 s with an empty HOME: 262 s of unit tests, 925 s for signoff's spec group (11 corner runs of 692 s bench time in all and 30 samples of 1055 s, 41 bank loads) and 465 s for the two fault entries. With the timing bench added, ``.ci/run`` on a fresh clone of commit 771f611 under ``taskset -c 0,1`` took 2516 s: 490 s of unit tests, 1283 s for the spec group (52 bank loads) and 715 s for the four fault entries. On the extracted bank, ``.ci/run`` on a fresh clone of commit f4ae0fe under ``taskset -c 0,1`` took 2607 s: 316 s of unit tests on both cores, 773 s for the spec group (22 bank loads; the samples run on the reduced deck and load no bank session) and 1486 s for the seven fault entries. On the reduced rc bank, ``.ci/run`` on a fresh clone of commit bc4da77 under ``taskset -c 0,1`` took 2756 s: 97 s of unit tests, 938 s for the spec group (22 bank loads) and 1698 s for the nine fault entries (doc/wake_buffer.rst, Cost). With the pattern bench, ``.ci/run`` on a fresh clone of commit e632c1c under ``taskset -c 0,1`` took 2934 s: 83 s of unit tests, 1343 s for the spec group (24 bank loads, the pattern bench's two corners 1202 s of them) and 1488 s for the nine fault entries run in CI. With the Liberty views and the timing bench at a 10 ps step, ``.ci/run`` on a fresh clone of commit bfd357e under ``taskset -c 0,1`` took 2942 s: 79 s of unit tests, about 6 minutes of Liberty characterisation in ``make``, 1255 s for the spec group and 1217 s for the fault entries. See also SR1.
   * - DR6
     - The plan's wake time R times C is 12 to 16 ps against 33 to 40 ps in ngspice, a miss beyond the 30% agreement.
     - medium
     - The wake time is the integral of C dV / I_on(V) from Vd to 50 mV plus the gate delay, with C holding every stored-zero node.
     - tests/test_equations.py, test_discharge_matches_one_device_with_a_lumped_capacitor: 16 gated-ground fingers discharging 1.2 pF from 0.4 V at ss -40 C, 196.6 ps by the tool against 200.0 ps in ngspice. tests/test_faults.py applies tests/faults/wake_without_log_term.patch to a copy, where the same test fails with about 95 ps.
   * - DR7
     - A long transient with a small tstep takes the smallest step throughout and keeps every node, 17 to 83 hours and 29 GB for twenty sleeps.
     - medium
     - Explicit tmax for each phase, breakpoints at the edges, and .save of the measured nets only.
     - The timing bench sets tmax to 4 ps, puts its edges on pwl corners and saves only the nets it measures, and prints its time points and seconds. tests/test_timing_bench.py, test_small_bank_at_tt_27, holds each transient under 1000 points. The pattern bench runs its twenty sleeps of 4 ms as phases of one transient with tmax 500 us, every edge on a pwl corner, and saves the rail, wake, word lines, bit lines and storage nodes only: 5100 and 5181 time points and 588 s and 613 s at its two corners in the two-core ``.ci/run`` at commit e632c1c (doc/wake_buffer.rst, Pattern bench).
   * - DR8
     - At tt 27 C the rail rises at about 1.2 mV/us, so a pattern bench with microsecond sleeps never reaches Vd and tests no sleep.
     - medium
     - Each sleep is reached as an operating point with wake low, seeded from the end of the previous transient.
     - The timing bench solves its sleep point as an operating point with wake low (the static bench's method), and each of its transients starts from its own operating point with wake low at time 0, so no transient waits for the rail to rise. The pattern bench takes the other way that the fix allows: each sleep is a 4 ms phase of one transient, which measured cheaper on the reduced rc bank than an operating point seeded from the last state (about 9 s against about 12 s a sleep, doc/wake_buffer.rst, Pattern bench), and it stops with an error when a sleep ends more than 10% from the static bench's Vd. tests/test_pattern_bench.py, test_a_sleep_more_than_10_percent_from_vd_fails_the_run, holds the check at 9.7% and 10.3% either side. In the two-core ``.ci/run`` at commit e632c1c every sleep ended within 0.05% of Vd at tt 27 C and 0.53% at ff 125 C, and the pattern row read all 512 bits right at both corners.
   * - DR9
     - At ss -40 C with high resistance the read at 1 ns lifts a far piece of the rail, which then crosses 50 mV after the read starts or never.
     - medium
     - Each piece's first fall below 50 mV is taken between the wake edge and the word-line edge.
     - The timing bench takes each piece's fall only before the word line's 50% point, and a piece that has not fallen by then takes the whole window (tests/test_timing_bench.py, test_a_fall_after_the_word_line_does_not_count and test_a_piece_just_either_side_of_50_mv_at_the_end_of_the_window). test_a_read_moved_to_0_2_ns_still_times_the_wake runs a 4x2 bank at ss -40 C with the read at 0.2 ns and gets a wake time inside the window.
   * - DR10
     - The 35 mV static-drop rule gives 64 um for any 16-column row, 11 to 15% of the 8x16 bank's area against 12%.
     - medium
     - The sizing tool sizes the gated-ground device from the split row at its worst corner and from the wake goal, and each bank gets its own width.
     - ``footer size`` (doc/sizing.rst): the width comes from the wake goal at ss -40 C, the split goal at every corner and the read SNM goal at the static read rail, and each bank gets its own. The area bench (``python3 -m footer bench area``) gives 4.163% for the wake buffer's 35-finger strip in ``make signoff`` at commit 0a37c78, against the stretch limit of 12%, and tests/test_area_bench.py holds it to the hand calculation from the cell and strip dimensions.
   * - SR1
     - The plan budgets bank loads but never their time. At the plan's 35 s a load, about 91 loads for the wake buffer and 45 for the log buffer would take about 40 of the 60 CI minutes on two cores before anything is solved.
     - high
     - The load itself came out cheaper than the plan's figure (see below), so the 40 minutes do not hold, but the budget still lacks a total. The mismatch samples and the SNM faults run on a reduced deck of the extracted footer and cell, with the bank leakage taken from one full solve, and the bank benches are budgeted in total core-minutes, solving, extraction and fault builds included.
     - Each sample of the static bench reads the extracted bank but solves only the reduced deck of the extracted footer and one extracted cell, whose rail current a mirror repeats for the other 255 cells, and sweeps that cell's hold butterfly at the Vd found there, about 4 s a sample against about 100 s for the whole bank (doc/wake_buffer.rst, Mismatch samples). Without mismatch the reduced deck gives the whole bank's Vd and hold SNM (tests/test_bank_second_simulation.py, test_sample_deck_matches_the_whole_bank). The mirror's gain is the cell count rather than a gain from one full solve, since a sample run cannot read the corner run beside it. The SNM faults (opened_diode_hold, pulldown_at_access_width) still run the whole bank at each corner, as signoff runs the row's bench. CI prints the bench time of the samples apart from that of the corners. Pending: log_buffer:spec:hold_snm_samples.
   * - TR1
     - The reduced rc netlist is a file that the project builds and gives to signoff, which checks it only against the schematic. A fault that patches the layout alone, with a build that remakes only the GDS, leaves the good bank's reduced netlist in place, so the hold row reads 408 mV and the fault is not caught.
     - high
     - ``make layouts`` remakes the GDS, Magic's rc extraction (``signoff extract`` with the configuration's extracted key taken away, since with it signoff hands back the project's own netlist) and the reduction in one chain, and the reduced netlist records the checksum of its GDS. The static, timing and area benches take the reduced file through ``--reduced`` and stop unless the netlist that signoff hands them is that file, comments aside, and the GDS still has the recorded checksum. signoff extract writes no netlist for a layout that fails LVS, so faults in the layout alone (rail_short_lvs, opened_diode_lvs, opened_diode_hold, opened_diode_rail_lvs) are built with ``make drawn``, and a bench run on such a copy stops on the checksum rather than measuring the good bank.
     - tests/test_reduce.py: test_a_layout_changed_by_one_byte_after_the_reduction_fails_the_check, test_a_netlist_with_one_element_line_changed_fails_the_check and test_a_bank_bench_stops_on_a_layout_changed_after_the_reduction (the static and timing benches exit with status 1 before any simulation). In the two-core ``.ci/run`` at commit aa2b891, opened_diode_hold ends in the benches' stop, which signoff counts as no catch, and stays a listed miss (doc/wake_buffer.rst, Faults).
   * - TR2
     - The datasheet's wake row did not follow from its definition: the sizing goal plus one corner's rc excess gives 0.163 ns, which the good rc bank misses by 31 ps at ss -40 C, and the 0.25 ns quoted came from no figure.
     - high
     - The guarantee is the good rc bank's slowest wake over the eleven corners times 1.3, recorded once with its run, held by the project's own row wake_guarantee at every corner, and the quarter-width footer is held to it by the fault entry quarter_width_footer_datasheet, which must see a wake above 1.5 times the guarantee.
     - signoff/wake_buffer.toml, the row wake_guarantee at 0.3845 ns (1.3 times 0.2958 ns at fs 125 C, doc/wake_buffer.rst, Results on the extracted bank), met at every corner of the good rc bank. quarter_width_footer_datasheet is caught in the two-core ``.ci/run`` at commit aa2b891: the 9-finger bank wakes in 0.9817 ns at fs 125 C, above 1.5 times the guarantee (0.577 ns), and misses the guarantee at every corner (the least 0.4393 ns). The specification's two quarter-width entries stay listed misses, with the footer-width study as their analysis.
   * - TR3
     - The Liberty wake constraint had the wrong sense: a setup of the word line against wake's rising edge lets a word line rise 0.05 ns after wake, and nothing checked the Liberty, since the configurations are of kind analog.
     - high
     - A non-sequential hold of each word line on wake's rising edge, and an own check of its value at one corner against that corner's wake_ns, with cases for swapped pins, the wrong edge and a value off by a factor of 2.
     - views/wake_buffer_CORNER.lib puts a non_seq_hold_rising of the word lines on wake (the run's wake time plus 10 ps) and a non_seq_setup_falling (10 ps). ``make views-check``, run by CI after signoff, holds the ss -40 C value to the timing bench's wake_ns plus 10 ps within 5%, and tests/test_liberty.py makes it fail with the pins swapped, the constraint moved onto wake, the falling edge in place of the rising one and the value doubled (test_swapped_pins_fail, test_a_constraint_moved_onto_wake_fails, test_the_falling_edge_in_place_of_the_rising_one_fails, test_a_wake_constraint_off_by_a_factor_of_2_fails). signoff's models checks cannot judge the bank's arcs, so views:wake_buffer stays pending with a 'tool:' reason (doc/wake_buffer.rst, Liberty).
   * - TR4
     - The tool's wake prediction has no rail resistance: it sizes for 0.1 ns and predicts about 0.1 ns where the rc bank wakes in 0.194 ns at ss -40 C, a 48% miss that would stand on the agreement row. The plan also gave the quarter-width wake as 0.13 ns where the 9-finger bank measures 0.486 ns.
     - medium
     - The vgnd straps' resistance enters the wake equation as a line in series with the device, tested against the rc run, and the plan's quarter-width figure is corrected.
     - footer/sizing/wiring.py gives the tool the rail's wiring from the rc extractions of the footer and bitcell_2x2 (sizing/wiring.json), and the wake equation takes the footer's contacts in series with each finger and the vgnd straps as a line from the footer to the far row (doc/sizing.rst, The rail's wiring). tests/test_wiring_second_simulation.py holds the equation to eight fingers with drain and source resistors and a 16-section strap ladder in ngspice at ss -40 C (704.1 ps against 696.0 ps), and the tool's wake of the drawn bank to the rc bank's 197.2 ps at ss -40 C (191.9 ps, -2.7%, and 99.5 ps without the wiring), a fixture from ``signoff sim signoff/wake_buffer.toml timing --corner ss_m40`` at commit a796ae6. ``make agreement-check`` holds Vd, wake time and leakage ratio to the rc bank at all eleven corners within 30% in CI (doc/wake_buffer.rst, Agreement with the sizing tool). The plan's quarter-width figure is the plan's to correct; the rc bank's quarter-width wake, 0.6623 ns at ss -40 C, is given in doc/wake_buffer.rst, Faults.
   * - TR5
     - The behavioural model kept a word whose word line was still high when wake fell, though the row's read current of about 2.7 mA then charges a rail that only the diode holds, at first about 2 mV/ps, and can upset the word.
     - medium
     - The Verilog makes that word unknown, the Liberty adds a non-sequential setup of the word line on wake's falling edge, and the datasheet states the rule.
     - views/wake_buffer.v makes the row's word x, with a message, when its word line is still high as wake falls, and tests/test_verilog.py breaks the rule by 1 ps, where the word must be lost, and keeps it by 1 ps, where it must not (doc/wake_buffer.rst, Behavioural model). The Liberty's non_seq_setup_falling of the word lines on wake states the rule (doc/wake_buffer.rst, Liberty).
   * - FR1
     - The decoder stays powered in sleep and holds every word line low, so its off pfets add to the bank's leakage. The specification's 50% row leaves the decoder at most G - 2S (0.75 nA at tt 27 C and 286 nA at ff 125 C on the schematic bank), and an eight-stage chain with ordinary 0.84 um pull-ups alone leaks 0.96 nA and 586 nA, 55% and 65% on the row.
     - high
     - Every pfet that is off in sleep with vdd across it is pfet_01v8_hvt at a length that the tool sets, and the tool holds the sum of the decoder's off currents under G - 2S and the stretch goal of 25% before layout.
     - Not built yet: the decoded wake buffer (signoff/pending, later:decoder_control). Its sizing and schematic benches will carry the tool's summed off current against an operating point of the decoder alone at tt 27 C, and against the extracted decoder at tt 27 C and ff 125 C.
   * - FR2
     - The bracket of two gmin values misses the real sleep point of a rail that no diode holds. The current that gmin adds is linear in it, so the crossing moves one way as gmin falls and the gmin-free point lies outside the bracket. At -40 C the deciding currents are femtoamperes, and an operating point can leave the stored branch.
     - high
     - Where the operating point fails its gmin check, the static bench finds the sleep point from the rail's net current with the rail pinned by a source, each step solved at gmin and at a tenth of it and extrapolated to gmin = 0, the highest rail at which that current is still positive beyond its resolution, stepped by count and then in 1 mV steps, a step off the stored branch set aside, and the extrapolation checked by a third solve at a hundredth of gmin (doc/wake_buffer.rst, Static bench).
     - tests/test_sleep_point.py: the search on currents of both signs in both orders, just above and below the resolution, off the stored branch and missing or garbled; the good 4x2 bank at tt 27 C, where the operating point gives 260.2 mV and the rail current 260 mV; the cut-diode 4x2 bank at tt -40 C, whose extrapolated current of 2.497 fA at its sleep point agrees with 2.495 fA at a hundredth of gmin within the resolution of 0.032 fA; the same bank at tt 27 C against a plain DC sweep of its pinned rail (787 mV against 787.7 mV); and the static bench on the cut-diode 4x2 bank at tt -40 C with its gmin check failing, which prints a sleep point and a hold figure (``pytest tests/test_sleep_point.py`` at commit 8bfdf12's tree with the change). The entry opened_diode_rail_hold of both banks runs in CI (doc/wake_buffer.rst, Faults).
   * - FR3
     - ngspice's gmin does not reach the SG13G2 models, which are PSP through OSDI and put a fixed 1e-15 S from drain to source in every device, so a gmin check there detects nothing.
     - high
     - On PSP the check varies a conductance that the models see (rshunt or a shunt on the rail) at two values, and the bench prints the fixed conductance's current on the rail beside the diode current.
     - Not built yet: the SG13G2 port (signoff/pending, later:ihp_sg13g2). Its static bench at ss -40 C will print both currents, and a shunt that doubles the rail's leakage must move the check.
   * - FR4
     - About 70 full-bank loads a configuration at 8.2 s and 938 MB each take about 570 core-seconds before any solve, so the budget for five configurations has no floor, and the two banks already fill CI's hour on two cores.
     - high
     - The budget gives each configuration's floor of loads and builds, the CI-time repair cuts loads and solves first, and each later block's fault entries are costed before they are written.
     - CI prints each bench's loads and seconds after signoff run (``python3 -m footer runs``). The cut itself is the CI-time repair, which has not landed; the rail-current search adds no bank load, since it runs on a reduced deck of the footer and one cell of each kind.
   * - FR5
     - A wildcard pending row for the decoder's faults would hide a fault that was caught at first and missed later, and CI would end OPEN instead of FAIL.
     - high
     - Three named rows, no_interlock_delay, wake_falls_with_en and address_bit_stuck, each removed once its entry is caught.
     - The locked pending list holds the three named rows. signoff/pending takes them up when the decoded wake buffer's configuration lands, and until then its row later:decoder_control stands for the whole block.

Load time of the bank
---------------------

SR1 was checked with a stand-in for the extracted bank: the generated netlist of the 16x16 bank (netlist/wake_buffer.spice, since replaced by xschem's netlist of the bank schematic) with each of its 256 cells replaced by the extracted bitcell that ``signoff run signoff/wake_buffer.toml`` simulates (build/signoff/wake_buffer/netlists/bitcell.spice, six transistors, 40 resistors and 90 capacitors), the kit's combined tt models, gmin at 1e-15 and one operating point, run once by ``ngspice -b`` with one thread under ``/usr/bin/time`` on the 8-core development machine, with the layout of commit 77cbb8f. The stand-in leaves out the bank's own wiring between cells and the footer's layout, so the real load will be somewhat longer.

.. list-table::
   :header-rows: 1

   * - deck
     - wall time
     - CPU time
     - peak memory
   * - kit models alone
     - 4.4 s
     - 4.2 s
     - 79 MB
   * - schematic 16x16 bank, one operating point
     - 7.9 s
     - 7.2 s
     - 885 MB
   * - 256 extracted cells, one operating point
     - 11.6 s
     - 11.6 s
     - 888 MB

At 11.6 s a load, the 91 loads of the wake buffer take about 1060 core-seconds and the log buffer about half of that, so loading alone comes to about 13 minutes on two cores rather than 40. The finding stands in its other part: the budget counts loads and not time, and the real load will grow with the bank's wiring. The bank benches therefore carry the rule above.
