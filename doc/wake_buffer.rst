Wake buffer
===========

The wake buffer is a 16x16 array of the project's 6T bitcell whose pull-down sources share one virtual-ground rail, vgnd. A footer at the foot of the array joins vgnd to vss. Its gated-ground nfet (nfet_01v8, 35 fingers of 1 um by 0.15 um) conducts while wake is high. In sleep wake is low, and a diode-connected nfet_01v8 (0.5 um by 0.15 um, gate and drain on vgnd) holds the rail at the voltage Vd where the footer carries the array's leakage. The sizes come from sizing/wake_buffer.json, which ``footer size`` wrote (doc/sizing.rst).

The schematic xschem/wake_buffer.sch and its symbol are written by xschem/generate.py from the sizing file, with the footer cell xschem/footer.sch beside them. ``make`` netlists them with xschem into build/netlist/ (LVS form) and build/netlist/sim/ (simulation form, with the kit's diffusion areas and perimeters), and draws the layout described below.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - wl[15:0]
     - input
     - word lines, active high, never asserted in sleep
   * - bl[15:0], blb[15:0]
     - inout
     - bit lines, precharged to vdd outside the bank
   * - wake
     - input
     - gate of the gated-ground device, high in active mode
   * - vgnd
     - inout
     - the virtual-ground rail, brought out for test and for the grounded reference
   * - vdd
     - supply
     - 1.8 V core supply
   * - vss
     - supply
     - ground and substrate

Layout
------

``make layouts`` draws the bank. layout/devices.tcl draws the gated-ground device (35 fingers of 1 um, with the generator's gate contacts, which it puts above and below the fingers in turn) and the diode with Magic's sky130 generators, sized from the sizing file, and stops on a size that the generator would change. layout/bank.py places them with klayout.db into the footer strip and tiles the bitcell 16 by 16 over it. Each step stops with a message on a missing device file, a finger or gate whose drawn size is not the sizing file's, or a pin that lands on no shape of its metal (tests/test_layout.py).

The footer strip (cell footer) lies under the array and is as wide as it, 42.56 um, and 3.185 um tall. From its top edge down it holds the vgnd band on met1, which the bottom row's vgnd rail meets; the gated-ground fingers, whose drains reach the band and whose sources reach a vss line on met1; the wake line on met1, which the gate contacts below the fingers reach, with li bars joining the contacts above and below at both ends of the row of fingers; and a row of substrate ties on its own vss line. The diode stands beside the last finger, its gate joined to its drain on li. Met2 straps at the column pitch carry the array's vss straps down to both vss lines and its vgnd straps onto the band, so no tap touches vgnd. The footer is a signed-off cell of its own (drc, lvs and pex with wiring resistance).

The bank wake_buffer mirrors its rows about their shared rails and its columns about their shared edges, as bitcell_2x2 does, so two rows share each vdd rail and each vgnd rail. The vgnd rails and straps join the footer's band, and the vdd rails, which the cell does not join vertically (doc/bitcell.rst), are carried past the last column and joined by a met2 strap there. Every pin is labelled on metal in the top cell: the word lines on met1 at the left edge, the bit lines on met2, wake on the footer's wake line, vgnd on the bottom rail, vdd on its strap and vss on a vss strap. The bank is 43.86 um by 77.425 um (3395.9 um2, signoff's wake_buffer.area_um2). ``make layouts`` also writes its LEF view, build/lef/wake_buffer.lef, with Magic's ``lef write`` (layout/lef.tcl), taking the pins' order and directions from the schematic; vdd is a power pin, vss a ground pin, and vgnd a signal pin, so that no supply hookup at the level above ties the virtual ground to vss.

The area bench (``python3 -m footer bench area``, the stretch row footer_area) reads build/gds/wake_buffer.gds and divides the footer's bounding box by the bank's width times its height above the footer: 135.55 um2 over 3256.2 um2, 4.163% against the stretch limit of 12%. It refuses a layout whose labelled pins are not the ports of the netlist that signoff hands it. tests/test_area_bench.py holds the figure to the hand calculation from the cell and strip dimensions: 16 x 2.66 um plus the 1.3 um vdd strap, by 16 x 4.64 um.

Extraction
~~~~~~~~~~

signoff extracts the bank with its coupling capacitance only (parasitics "c", 1614 fF of wiring), not with wiring resistance as the architecture asks, and the item stays open on signoff/pending as layout:wake_buffer. The bank extracted with resistance holds 28,854 resistors, about 23,000 of them on the vss, vgnd and vdd meshes, and its matrix of 16,073 equations takes about 1.1 s to factorise with KLU in ngspice-45 against 1 ms for the 8,474 equations of the capacitance-only bank (one operating point at tt 27 C, ``rusage all``). A timing corner of that bank ran past the bench's 900 s limit for one ngspice run. Shorting the vdd and vss meshes still left 0.4 s a factorisation, and neither dropping the resistors above 1 GOhm nor those above 100 kOhm outside a spanning tree made it faster. The two extractions are compared at ss -40 C below.

Testbench
---------

xschem/wake_buffer_tb.sch places the bank's symbol among the sources that stand in for the decoder, the precharge and the write drivers: vvdd on vdd, vwake on wake, one source on each word line (low) and on each bit line (at vdd), and 15 fF on every bit line outside the bank. The resistor rtie from vgnd to ground is 1e15 Ohm, so the rail is free. The static bench closes it to 1 mOhm for the grounded reference. The bench reads the testbench's simulation netlist, finds each source by the bank pin that it drives, and puts the netlist that signoff hands it in place of the bank's own subcircuits.

Static bench
------------

``python3 -m footer bench static`` loads the bank once per corner. One ngspice session then finds the sleep operating point, ties the rail, repeats the sleep point at a tenth of gmin and reads the first and the last row with the footer on. The margins and the write trip are measured on small decks cut from the bank's cells, with the rail voltages that the session found.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - method
   * - sleep point
     - The bank stores a checkerboard (a 1 on bl where row plus column is odd), word lines low, bit lines at vdd. wake is swept from vdd to 0 in ten steps, with a nodeset on every storage node, at gmin 1e-18 S and abstol 1e-18 A. Vd is the highest piece of vgnd. A cell with less than vdd/2 between its nodes, or with them the wrong way round, has lost its bit. The lost bits are counted and printed.
   * - gmin check
     - The sleep point is solved again at gmin 1e-19 S. Vd and the sleep current must move by less than 1% (Vd may also move by up to 1 uV, the solver's voltage tolerance, which matters only for a rail near 0 V), or the bench stops with both values.
   * - hold_snm_mv
     - Loop-cut half cells of every distinct cell of the netlist (cells whose devices, values and wiring agree are measured once), rail at Vd, word line low, bit lines at vdd, swept in 1 mV steps. The smaller lobe of the largest square, least over the cells, and 0 when the bank lost a bit.
   * - read_snm_mv
     - The same with the word line and bit lines at vdd and the rail at the higher of the two active rails found while row 0 and row 15 read with wake high, and 0 when a cell of a reading row lost its bit.
   * - write_trip_mv
     - The four corner cells of the array, each alone with its rail held at its own row's active rail voltage, word line high, one bit line swept down from vdd in 1 mV steps until the cell flips, for both sides of each cell. The least value.
   * - leakage_ratio_pct
     - Current from vdd and the 32 bit-line sources in sleep over the same current with rtie closed, from the same session.
   * - drv_mv
     - A reduced deck of the footer's own devices and one cell, whose rail current a current-controlled source repeats for the rest of the bank. The source's gain is set so that the footer carries at Vd the current that it carries in the bank. vdd then falls from its corner value in 10 mV steps with the bit lines on vdd, and drv is the lowest vdd before the cell first counts as lost.

A butterfly can have five crossings, with a third stable point near q = qb between the two data lobes. The margin is then taken from the two lobes that guard the stored states, and the bench prints a note that names the cell. tests/cases/butterfly_third_point.csv holds such a case (the cell with its pull-downs at the access width, sf 125 C, read, models from libs.tech/ngspice).

drv is set by the lost-bit rule rather than by the end of bistability. At low vdd the rail stays near Vd while vdd falls, so the low node sits at the rail and the cell counts as lost once vdd - Vd falls below vdd/2, which happens before the two inverters lose their gain.

A sample run, which the header marks with MC_MM_SWITCH=1, prints hold_snm_mv alone. It solves the sleeping bank once for Vd, with mismatch drawn in every device, and then sweeps the loop-cut distinct cells with mismatch drawn afresh. The rail and the margin therefore come from different draws of the same run.

The second simulations are tests. tests/test_bank_second_simulation.py runs the sleeping bank at ff 125 C from a grounded rail for 5 us and holds the rail's end value within 5% of the operating point's Vd, compares the leakage ratio at tt 27 C with the sizing tool's hand calculation at the measured Vd (within 15%), and solves the whole sleeping bank at tt 27 C at the retention deck's drv, where it must hold every bit, and 10 mV below it, where it must lose bits. In its first run (``pytest -s tests/test_bank_second_simulation.py``, on the schematic bank of commit 28ac5c3) the deck gave 570 mV, and the whole bank held there and lost all 256 bits at 560 mV.

Timing bench
------------

``python3 -m footer bench timing`` loads the bank once per corner. One ngspice session finds the sleep point as the static bench does, then runs three transients. A bench resistor of 1 kOhm stands between each bit-line source and its bit line. It lets go of the bit line (1e12 Ohm) when the transients start, and .ic holds every bit line at vdd in the transients' own operating points, so the bit lines are precharged and floating, with 15 fF each.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - method
   * - wake_ns
     - From the sleep point, wake rises with a 50 ps edge at 100 ps. For each piece of vgnd, the first fall below 50 mV between wake's 50% point and the word line's 50% point, and the latest piece. A piece that does not fall in that window takes the whole window, which fails the row. The transient checks that the rail starts within 5 mV of the sleep point's Vd.
   * - wake_read_errors
     - In the same transient, word line 0 (the row farthest from the footer, which the schematic and the layout both place beyond the last row) starts to rise 1 ns after wake's 50% point, with a 10 ps edge, so a rail piece that never falls takes a window of 1.005 ns, past the 1 ns limit. The sign of each column's split at 100 mV, or at the end of the 0.5 ns window, is the bit read. The count of wrong bits, plus every cell of the bank that no longer holds its bit at the end.
   * - split_ratio
     - The same transient with wake high throughout, so the bank is active and settled: the time from the word line's 50% point to 100 mV of split, slowest column, over the same with rtie closed.

Each transient keeps only the bank's own nets (the rail pieces, wake, the word and bit lines and the cells' storage nodes) and the sources' currents, with a largest step of 4 ps (a tenth of the fastest wake fall), about 430 time points each. The bench prints its time points and seconds.

The bench's resistor of 1 kOhm, rather than 1 mOhm, keeps the sleep point's currents resolvable: a sleeping bit line's femtoamperes through 1 mOhm drop less than the solver resolves.

Results
-------

The table below is generated by ``make datasheet`` from the static bench's runs of ``make signoff`` at commit 6518c70 (the same figures as the first such run at commit 28ac5c3), on the schematic bank (xschem's simulation netlist) at the eleven corners of the specification. The tool columns are the sizing file's predictions, and each difference is taken against the bench's figure.

.. include:: wake_buffer_static.rst

Every schematic item of the four static rows is met at every corner. The least margins are a hold SNM of 408.3 mV at sf -40 C, a read SNM of 202.8 mV at sf 125 C and a write trip of 650.6 mV at fs -40 C. The leakage ratio is 9.548% at tt 27 C and 19.42% at ff 125 C, the two corners that the specification names. It reaches 65.47% at ss 125 C and 61.32% at fs 125 C, corners that the row does not name and that are reported only, as the sizing tool predicted them. No bit was lost in sleep or in a read at any corner. The read butterflies at ss -40 C and fs -40 C have a third stable point, and their margins are those of the data lobes.

The sizing tool's Vd agrees within 0.2% at every corner. Its leakage ratio misses by more than 30% at ss -40 C (-31.4%) and fs -40 C (-52.2%), as ``footer confirm`` found before, and both misses stand on the pending item sizing:agreement. The retention deck gives a clue to their cause. There one whole cell, with its rail on a sense source at the bank's Vd, carries 1/258.1 of the footer's current at ss -40 C and 1/251.2 at fs -40 C, so the bank's cells leak as a lone cell does, and the difference lies in how the tool builds the cell's current from separate devices.

The rows themselves stay open until the bank's layout is extracted, because signoff holds a row to the extracted netlist.

The timing table below comes from the same kind of run, ``make signoff`` at commit 6518c70, generated by ``make datasheet``. The tool columns are the sizing file's wake time and split ratio.

.. include:: wake_buffer_timing.rst

Every schematic item of the three timing rows is met at every corner. The wake time is 0.1011 ns at ss -40 C, the one corner that the wake row names, against 1 ns, and the longest at any corner is 0.1633 ns at fs 125 C. No column read a wrong bit and no cell lost its bit at any corner. The largest split ratio is 1.015, at ss -40 C and fs -40 C, against 1.1. The sizing tool's wake time is within 9.0% of the bench's at every corner and its split ratio within 0.3%.

Footer width
------------

``make width-study`` runs the timing bench outside CI on the schematic bank with the gated-ground device cut to whole fingers nearest to 1/32, 1/16, 1/8, 1/4, 1/2 and 1 of its 35 fingers, at ss -40 C (the wake row's corner) and fs -40 C, where the split ratio is as high as at ss -40 C (1.015 at both). The quarter-width fault's bank is the 9-finger row.

.. include:: wake_buffer_width.rst

The wake time grows about as the inverse of the width, from 0.10 ns at 35 fingers to 0.79 ns at 4, and at 2 fingers or fewer the rail has not fallen below 50 mV when the word line rises, so the bench gives the whole window of 1.005 ns and the row fails there. The split ratio moves only from 1.015 to 1.02 over the whole study, because the rail's own capacitance supplies a read's charge, and no width of the study fails the 1.1 limit. The quarter-width fault's bank (9 fingers) wakes in 0.369 ns at ss -40 C and splits at 1.019 times the tied bank, so neither of its entries is caught, as design review DR1 expected.

Mismatch samples
----------------

In the run of commit 6518c70 signoff drew 30 samples at tt 27 C, with the same figures as in the run of commit 28ac5c3. The least hold SNM was 506.3 mV (sample 20) against the every-sample limit of 150 mV, and the mean less three sigma was 497.9 mV against the stretch limit of 100 mV. Both are met on the schematic. The samples take the schematic cell and footer, since the extracted ones come with the layout.

Faults
------

Four entries of the fault table are planted by signoff in a copy of the project and rebuilt with ``make netlists``. The outcomes are those of ``make signoff`` at commit 6518c70 (the first two also of the run at 28ac5c3).

.. list-table::
   :header-rows: 1

   * - entry
     - patch
     - expected to fail
     - outcome
   * - pulldown_at_access_width
     - tests/faults/pulldown_at_access_width.patch, the pull-downs at 0.42 um in sizing/wake_buffer.json
     - spec:read_snm
     - caught: read SNM 88.13 mV at sf 125 C and 113.6 mV at ff 125 C against the limit of 120 mV (the least elsewhere 124.2 mV at sf -40 C)
   * - rail_short_leakage
     - tests/faults/rail_short_leakage.patch, the footer's gate pin wired to vdd in the bank schematic, so the gated-ground device ties vgnd to vss in sleep
     - spec:sleep_leakage
     - caught: leakage ratio 100% at tt 27 C and 99.99% at ff 125 C against the limit of 50%
   * - quarter_width_footer_wake
     - tests/faults/quarter_width_footer.patch, 9 of the 35 gated-ground fingers in sizing/wake_buffer.json
     - spec:wake_time
     - not caught: 0.3686 ns at ss -40 C against 1 ns, a listed miss in signoff/pending
   * - quarter_width_footer_bitline
     - the same patch
     - spec:bitline_split
     - not caught: 1.019 at ss -40 C and fs -40 C against 1.1, a listed miss in signoff/pending

A label that joins vgnd to vss stops xschem's netlister, which would be a crash rather than a catch, so the schematic's short is drawn as a footer that never opens. The layout's short comes with the bank's layout.

Cost
----

In ``make signoff`` at commit 28ac5c3 on the 8-core development machine, with signoff running up to eight benches at once, the eleven corner runs took 885 s of bench time in all (the slowest 94 s at tt -40 C) and the 30 samples 1404 s (the slowest 62 s), one bank load each. In the run of commit 6518c70 the timing bench's eleven corner runs took 1130 s (the slowest 116 s at sf -40 C), and the four fault entries 530 s. ``python3 -m footer runs`` prints these totals for each bench, and CI prints them after every run. With the timing bench, ``.ci/run`` on a fresh clone of commit 771f611 under ``taskset -c 0,1`` took 2516 s, of which the timing bench's corner runs were 968 s of bench time and the four fault entries 715 s. ``.ci/run`` on a fresh clone of commit a855740, held to two cores by ``taskset -c 0,1``, took 1680 s in all. There the corner runs took 692 s and the samples 1055 s of bench time, and the two fault entries 465 s.
