Log buffer
==========

The log buffer is an 8x16 array of the wake buffer's 6T bitcell over one virtual-ground rail, vgnd, with a footer of its own at the foot of the array. Its gated-ground nfet (nfet_01v8, 18 fingers of 1 um by 0.15 um) conducts while wake is high, and in sleep a diode-connected nfet_01v8 of 0.42 um by 0.18 um holds the rail at Vd. The sizes come from sizing/log_buffer.json, which ``footer size --rows 8 --cols 16 --name log_buffer --cell-from sizing/wake_buffer.json`` wrote with the wake buffer's cell (doc/sizing.rst). Every view, bench and check is the wake buffer's, made by the same generators from this sizing file, and doc/wake_buffer.rst describes the methods. This document gives what differs and the log buffer's own figures.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - wl[7:0]
     - input
     - word lines, active high, never asserted in sleep
   * - bl[15:0], blb[15:0]
     - inout
     - bit lines, precharged to vdd outside the bank
   * - wake
     - input
     - gate of the gated-ground device, high in active mode. The wake time and its guarantee hold for a 50 ps edge at the pin. A slower edge lengthens them.
   * - vgnd
     - inout
     - the virtual-ground rail, brought out for test and for the grounded reference
   * - vdd
     - supply
     - 1.8 V core supply
   * - vss
     - supply
     - ground and substrate

Summary
-------

The table holds every row that signoff measures on the log buffer, each at its worst corner, on the reduced rc netlist, from the sign-off run named in its first line (``make signoff`` on six cores, in a clone of commit 5a5b654, with the wake buffer's run beside it). ``make datasheet NAME=log_buffer RUN="..."`` writes it and every other generated table and plot below from that run's folder.

.. include:: log_buffer_summary.rst

retention_voltage is the static bench's lost-bit bound (the wake buffer's datasheet, Static bench), and the cells keep their bits below it.

The datasheet's guaranteed wake time is 1.3 times the slowest wake of the good bank over the eleven corners, 0.2778 ns at fs 125 C in the first run of the bank (``signoff run signoff/log_buffer.toml`` at commit 07c9672, with the timing bench's step at 10 ps), so 0.3611 ns for wake rising in 50 ps at the pin; the run of the summary gives 0.2767 ns. The configuration's own row wake_guarantee holds it at every corner, and the behavioural model takes it as WAKE_NS. With wake driven by the kit's sky130_fd_sc_hd__buf_2, the wake buffer misses the guarantee at ss -40 C and fs 125 C.

.. image:: log_buffer_hold_butterfly.png

.. image:: log_buffer_read_butterfly.png

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 18 30 52

   * - view
     - file
     - made by
   * - schematic and symbol
     - xschem/log_buffer.sch, .sym, with xschem/log_buffer_footer.sch
     - xschem/generate.py from sizing/log_buffer.json
   * - layout
     - build/gds/log_buffer.gds and log_buffer_footer.gds (not committed)
     - layout/devices.tcl into build/layout/log_buffer, then layout/bank.py
   * - abstract
     - build/lef/log_buffer.lef (not committed)
     - layout/lef.tcl
   * - rc netlist
     - build/reduced/log_buffer.spice (not committed)
     - signoff extract and footer reduce
   * - behavioural model
     - views/log_buffer.v
     - footer verilog, with WAKE_NS 0.3611 ns, READ_NS 0.5 ns and WRITE_NS 0.3 ns
   * - timing and power
     - views/log_buffer_CORNER.lib, eleven corners
     - footer liberty

signoff/log_buffer.toml signs off the footer strip and the bank. Its rebuilt check holds the tt 27 C Liberty file to the one ``make`` writes, and ``make views`` writes the other ten outside CI, as for the wake buffer (doc/wake_buffer.rst, Liberty). ``make views-check`` holds every corner's leakage to the log buffer's static bench and the ss -40 C wake constraint to its timing bench, as for the wake buffer. signoff's models checks (``signoff run signoff/log_buffer_models.toml``, run once outside CI) passed the liberty check (66 of 66 items) and, as for the wake buffer, judged nothing in the logic check and found no delay table for the arcs check, so views:log_buffer stands on signoff/pending with a reason that starts with 'tool:'.

The layout scripts, the schematic generator and the benches took the log buffer's sizing file as it was: none of them assumed 16 rows, 35 fingers or the wake buffer's names. What held only for the wake buffer was in the Makefile, which drew one set of devices from sizing/wake_buffer.json and built one bank's layouts, LEF, reduced netlist, Liberty and checks, and in the behavioural models' wake time, which both banks took from the wake buffer. Each bank now has its own devices in build/layout/BANK, its own layouts and views from the same rules, and its own WAKE_NS. tests/test_layout.py runs the layout scripts' own checks (a missing device, a size that Magic's generator would round, a pin that lands on no metal) for both banks, and tests/test_layout_digest.py holds the wake buffer's layout to geometric digests of its GDS. The footer strip's digest dates from before the change, so the strip is drawn exactly as before. The bank's differs from that drawing in psdm alone, where the cell's tap implant reaches past its side edges (doc/bitcell.rst, Layout).

The layout is 43.985 um by 40.305 um (1772.8 um2, signoff's log_buffer.area_um2, in ``signoff run signoff/log_buffer.toml --only drc,lvs,lef`` at commit 75323f3). The footer strip is the wake buffer's width, 42.56 um by 3.185 um, and holds the 18 fingers and the diode.

.. include:: log_buffer_liberty.rst

Leakage terms
-------------

The log buffer has the wake buffer's cell devices and gated-ground finger, and its diode is 0.42 um by 0.18 um. ``footer leakage-terms`` gives the cards and terms below.

.. include:: log_buffer_leakage_terms.rst

Results
-------

The tables are the run's static and timing benches at every corner. The tool columns are the sizing tool's figures for the drawn sizes with the rail's wiring rule (doc/sizing.rst, The rail's wiring).

.. include:: log_buffer_static.rst

.. include:: log_buffer_timing.rst

.. image:: log_buffer_wake_rail.png

Both patterns of the pattern bench read back without an error at tt 27 C and ff 125 C, 256 bits each. The 30 mismatch samples at tt 27 C give a least hold SNM of 509.8 mV (sample 20) and a mean less three sigma of 496.2 mV.

.. image:: log_buffer_samples.png

Agreement with the sizing tool
------------------------------

The wiring rule was taken from the wake buffer's footer and 2x2 cells, a rule per cell and per finger, and is applied here to 128 cells and 18 fingers without anything taken from the log buffer's own extraction. ``make agreement-check`` holds the comparison below on every CI run.

.. include:: log_buffer_agreement.rst

The worst agreements are at ss 125 C, for the wake buffer's reason (doc/wake_buffer.rst, Agreement with the sizing tool): Vd -24.5%, the wake time -24.2% and the leakage ratio +7.9%. Elsewhere Vd agrees within 3.1%, the wake time within 6.7% and the leakage ratio within 1.5%. On the schematic bank the tool's leakage ratio missed by -30.5% at ss -40 C and -45.8% at fs -40 C (``footer confirm``, doc/sizing.rst); on the extracted bank it agrees within 0.6% at both. The cause of the schematic misses was not found.

Where the two banks differ
--------------------------

The log buffer has half the cells of the wake buffer on a footer of about half the width (18 fingers against 35), and its rail holds about half the capacitance. The table sets the two banks' worst figures side by side, from the runs named in their summaries (``make signoff`` at commit 5a5b654 for both).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - wake buffer
     - log buffer
   * - hold_snm
     - at least 150 mV
     - 408.3 mV (sf_m40)
     - 408.7 mV (sf_m40)
   * - read_snm
     - at least 120 mV
     - 199.4 mV (sf_125)
     - 197.8 mV (sf_125)
   * - write_trip
     - at least 250 mV
     - 654.6 mV (fs_m40)
     - 665.6 mV (fs_m40)
   * - sleep_leakage
     - at most 50%
     - 19.37% (ff_125)
     - 20.81% (ff_125)
   * - wake_time
     - at most 1 ns
     - 0.1972 ns (ss_m40)
     - 0.1849 ns (ss_m40)
   * - bitline_split
     - at most 1.1
     - 1.023 (fs_m40)
     - 1.04 (ss_m40)
   * - hold_snm_samples
     - at least 150 mV
     - 518.9 mV
     - 509.8 mV
   * - footer_area
     - at most 12%
     - 4.163%
     - 8.326%
   * - retention_voltage
     - none
     - 570 mV at tt_27, 840 mV at fs_125
     - 590 mV at tt_27, 840 mV at fs_125

Four rows have less margin here than in the wake buffer.

- The split ratio, 1.04 against 1.023. A read draws the same current from its row of 16 cells in both banks, and the rail's own capacitance takes that charge first. With half the capacitance on the rail, and a footer about half as wide to drain it, the log buffer's rail rises about twice as far during a split, which lowers every read current more. The tool predicted the same order before either bank was drawn (1.020 to 1.032 against 1.011 to 1.018, doc/sizing.rst).
- The footer area, 8.302% against 4.151% (``signoff sim CONFIG area`` at commit 75323f3). The footer strip is the same 42.56 um by 3.185 um in both banks (135.55 um2), since it is as wide as the array and holds its fingers in one row, while the array above it has half the rows.
- The sleep leakage at ff 125 C, 20.81% against 19.37%. Half the cells leak half as much into the rail, so the diode must be weaker to hold the same Vd. No size that the tool tried was weak enough: the kit's least width at 0.15 um was too strong, and longer diodes at that width leak more, since the nfet_01v8 cards give the longer device the lower threshold. The tool chose 0.42 by 0.18 um, the nearest to the project's goal of 20%, and predicted 20.87% there; the extracted bank gives 20.81%, against the specification's limit of 50%.
- The read SNM and the samples' hold SNM, 1.6 mV and 9.1 mV lower, within the spread of the corners and the samples.

The wake time has more margin, 0.1849 ns against 0.1972 ns at ss -40 C. The footer is about half as wide for half the capacitance, with the same wiring per finger, so the time constants are close, and the log buffer has slightly more fingers for its cells (18 for 128 against 35 for 256). The tool gives the same order, 187.4 ps against 191.9 ps.

Faults
------

Every fault entry of the wake buffer runs on the log buffer too, each built from the log buffer's own sizing and layout with ``LAYOUT_BANKS=log_buffer``, which draws and extracts this bank alone. The two sizing patches have log buffer forms (tests/faults/log_buffer_quarter_width_footer.patch, 5 of the 18 fingers, and tests/faults/log_buffer_pulldown_at_access_width.patch); the layout and schematic patches change the generators, so they apply to both banks. The outcomes are those of the run named in the summary.

.. list-table::
   :header-rows: 1

   * - entry
     - expected to fail
     - outcome
   * - pulldown_at_access_width
     - spec:read_snm
     - caught: read SNM 98.06 mV at sf 125 C against 120 mV
   * - rail_short_leakage
     - spec:sleep_leakage
     - caught: leakage ratio 100% at tt 27 C and 99.92% at ff 125 C against 50%
   * - rail_short_lvs
     - lvs
     - caught by lvs: the ports vgnd and vss are shorted in log_buffer
   * - opened_diode_lvs
     - lvs
     - caught by lvs: the diode's gate is a net of its own
   * - opened_diode_rail_lvs
     - lvs
     - caught by lvs: vgnd lacks the diode's gate and drain
   * - opened_diode_hold
     - spec:hold_snm
     - not caught, a listed miss: the static bench stops on the layout checksum at every corner, as for the wake buffer
   * - quarter_width_footer_wake
     - spec:wake_time
     - not caught, a listed miss: 0.5972 ns at ss -40 C against 1 ns (doc/release.rst, Quarter-width footer)
   * - quarter_width_footer_bitline
     - spec:bitline_split
     - not caught, a listed miss: 1.048 at ss -40 C against 1.1 (doc/release.rst, Quarter-width footer)
   * - quarter_width_footer_datasheet
     - spec:wake_guarantee
     - caught: 0.8756 ns at fs 125 C against the guarantee of 0.3611 ns, and every corner misses it (the least 0.3812 ns)
   * - opened_diode_rail_hold
     - spec:hold_snm
     - caught: hold SNM 0 at nine corners, each with lost bits (below)

The outcomes are those of ``signoff run signoff/log_buffer.toml --release`` on the tree of commit 1c2e4ea (doc/release.rst), whose figures repeat those of ``make signoff`` at commit 5a5b654 within 0.1%, but for opened_diode_rail_hold, whose bench changed after that run. The table below is that entry in the two-core ``.ci/run`` on a fresh clone of commit 7c729c6 (CI=true, an empty HOME, ``taskset -c 2,3``), where signoff reported it caught by spec:hold_snm, 0 mV at tt 27 C with 9 of the 11 values below 150 mV. At the six corners at 27 C and 125 C Newton's iteration from the stored states finds the sleep point, and at the five at -40 C it finds none and the bench takes the sleep point from the rail's net current, as on the wake buffer (doc/wake_buffer.rst, Faults). At ss -40 C, sf -40 C and fs -40 C that current stays positive above every accepted step, so the rail rises to vdd with every bit lost and no hold butterfly is drawn.

.. list-table:: opened_diode_rail_hold on the log buffer
   :header-rows: 1

   * - corner
     - sleep point from
     - Vd (V)
     - bits lost
     - hold_snm_mv
     - hold butterfly at Vd (mV)
     - bench time (s)
   * - tt 27 C
     - operating point
     - 1.2007
     - 128
     - 0
     - 248.6
     - 25
   * - tt -40 C
     - rail current, resolution 0.856 fA
     - 1.0290
     - 128
     - 0
     - 315.9
     - 91
   * - tt 125 C
     - operating point
     - 0.6424
     - 0
     - 465.3
     - 465.3
     - 23
   * - ss -40 C
     - rail current, rises to vdd
     - 1.6200
     - 128
     - 0
     - none, rail at vdd
     - 42
   * - ss 125 C
     - operating point
     - 0.1624
     - 0
     - 569.1
     - 569.1
     - 25
   * - ff -40 C
     - rail current, resolution 0.975 fA
     - 1.2080
     - 128
     - 0
     - 288
     - 71
   * - ff 125 C
     - operating point
     - 1.4457
     - 128
     - 0
     - 205.4
     - 26
   * - sf -40 C
     - rail current, rises to vdd
     - 1.6200
     - 128
     - 0
     - none, rail at vdd
     - 42
   * - sf 125 C
     - operating point
     - 1.0074
     - 128
     - 0
     - 200.4
     - 23
   * - fs -40 C
     - rail current, rises to vdd
     - 1.6200
     - 128
     - 0
     - none, rail at vdd
     - 39
   * - fs 125 C
     - operating point
     - 1.4587
     - 128
     - 0
     - 0
     - 27

As on the wake buffer, the catch rests on the lost-bit rule: the butterfly at the same Vd keeps more than 150 mV at tt 27 C, tt -40 C, ff -40 C, ff 125 C and sf 125 C, and falls to 0 at fs 125 C. The entry's eleven corners took 434 s of bench time, against 983 s in the fresh-clone run at commit 543753d.

Cost
----

In the two-core ``.ci/run`` on a fresh clone of commit 5df45a5 (doc/wake_buffer.rst, Cost), whose reduction also merges parallel capacitors and eliminates the vss mesh (498 nodes and 5424 resistors became 190 resistors, doc/wake_buffer.rst, Extraction), the log buffer's spec group took 319 s and its ten fault entries 528 s. Its benches took 218 s for the eleven static corners, 39 s for the 30 samples, 126 s for the eleven timing corners and 214 s for the two pattern corners, and opened_diode_rail_hold 356 s.

In the two-core ``.ci/run`` on a fresh clone of commit 7c729c6 (doc/wake_buffer.rst, Cost) the log buffer's spec group took 400 s and its ten fault entries 731 s, against 464 s and 1290 s at commit e098f2a. Its benches took 248 s for the eleven static corners, 49 s for the 30 samples, 160 s for the eleven timing corners and 305 s for the two pattern corners, and opened_diode_rail_hold 434 s of bench time against 983 s.

In the two-core ``.ci/run`` on a fresh clone of commit e098f2a, with the drain-cut diode's entry in CI, the log buffer's spec group took 464 s and its ten fault entries 1290 s, of which opened_diode_rail_hold alone ran 983 s of bench time on one core in the fresh-clone ``.ci/run`` of commit 543753d (doc/wake_buffer.rst, Cost). In the two-core ``.ci/run`` on a fresh clone of commit 7e9b1cb, after the wake buffer's run, the log buffer's spec group took 393 s and its nine fault entries 417 s. Its benches took 191 s for the eleven static corners, 46 s for the 30 samples, 160 s for the eleven timing corners and 350 s for the two pattern corners, one bank load each, against the wake buffer's 532 s, 74 s, 501 s and 1161 s in the same run: the bank has half the cells and half the rows to write and read (doc/wake_buffer.rst, Cost).
