Sizing tool
===========

The sizing tool (the Python package ``footer``) chooses the cell, the diode and the gated-ground device of a diode-footed bank from hand equations written as code. The equations read device tables that ngspice computes at every corner of the bank's limits file, and every answer that the equations cannot give alone (the SNM of the cell and its write trip) is taken from ngspice at every corner. The result is a sizing file, sizing/NAME.json, which the schematics, the layouts and the benches read. It holds the sizes, the predictions at every corner and the goals that were not met.

.. list-table::
   :header-rows: 1

   * - command
     - function
   * - ``footer size --rows R --cols C --name NAME``
     - sizes the bank over the corners of signoff/NAME.limits.toml and writes sizing/NAME.json
   * - ``footer size ... --cell-from sizing/wake_buffer.json``
     - keeps the cell of another bank and sizes only the footer
   * - ``footer confirm --name NAME --netlist ...``
     - runs the whole bank in ngspice at every corner and prints the predicted Vd, leakage ratio and wake time beside the simulated ones
   * - ``footer brute --name NAME --cell ...``
     - makes the footer choice again from ngspice runs of the whole bank

Each ngspice run is started by spicelib in a folder of its own, with one thread, a fixed seed and gmin at 1e-18. At 1e-15 the sleep current of a -40 C bank still moved by up to 8% when gmin fell tenfold, and at 1e-17 by 3%. At 1e-18 it moves by under 0.1%. The runs that measure leakage (the tables' DC sweeps and the bank's sleep point) also set abstol to 1e-18. At ngspice's default of 1 pA every device current settles only to within a picoampere, which is the whole sleep current of a 256-cell bank at -40 C. In runs of the bank's sleep point at ss -40 C made by hand with the default abstol (not committed), the same bank gave +2.5 pA with the KLU solver and -0.66 pA without it. abstol stays at its default elsewhere, because a closed-loop sweep of a cell at 1e-18 jumped branches and transients stalled.

Device tables
-------------

One ngspice session per corner gives every table. Each device is drawn as a single finger with the diffusion area and perimeter that the kit's xschem symbols estimate (0.29 um of diffusion beside the gate), so that junction leakage and junction capacitance are in the tables as they will be in the extracted bank.

.. list-table::
   :header-rows: 1

   * - table
     - devices and bias
   * - off current against source and drain voltage
     - pull-down with its gate on its source, access device and one gated-ground finger with their gates at ground, body at ground, drain and source currents kept apart
   * - off current of the pull-up against drain voltage
     - source, gate and n-well at vdd
   * - diode current against voltage
     - every candidate diode size, gate and drain together
   * - on current against gate and drain voltage
     - pull-down, access device, gated-ground finger and pull-up
   * - read current against rail voltage
     - a whole cell reading its zero, word line and bit lines at vdd
   * - charge against voltage
     - a sleeping cell's rail with its stored zero, a gated-ground finger's drain and one cell's share of a bit line, each from a 1 ns ramp

Tables are kept in build/sizing/cache under a hash of the deck's devices, the corner's header, vdd, gmin and a format version, and a garbled or incomplete table stops the tool. Leakage is interpolated as asinh(I / 1 aA), which is logarithmic over decades and keeps the sign of a source current that junction leakage turns negative.

Equations
---------

The sleeping cell that stores a zero passes three channel currents into the rail: the off pull-down's source current, and what the off pull-up and the off access device bring into the stored zero, which the on pull-down passes on. Vd is the root (scipy's brentq) of the bank's rail current, cells times this per-cell current, against the diode current and the off current of the gated-ground fingers. The leakage ratio is the supply current of a cell at Vd over the same at 0 V. The supply current counts each device's drain current, so the junction leakage of the nodes at vdd, which the rail does not reduce, is in both.

The wake time is the integral of C(V) dV / I(V) from Vd down to 50 mV, plus the gate's own delay. C(V) is the derivative of the rail's charge table for every cell and every gated-ground finger, and I(V) is the fingers' on current plus the diode current less the bank's leakage. Written as the mean of the local time constant C V / I over ln V, times ln(Vd / 50 mV), the second factor is the log term that turns R C into the full discharge (design review DR6). The gate delay is the charge that the partly-on device falls behind a step at the wake edge's 50% point, over a linear 50 ps edge, divided by its full current.

The bitline split is an initial-value problem (scipy's solve_ivp). Every column of one row draws the read current of the read table at the present rail voltage from its bit line (15 fF outside the bank plus each cell's share) into the rail. The rail's capacitance takes that charge and the gated-ground fingers drain it. The split ratio is the time to 100 mV of split over the same time with the rail at ground. The static read rail is the root of the row's read current against the fingers' on current.

The cell has two hand checks, each confirmed by ngspice. The read check compares the stored zero's rise during a read (access device against pull-down, body effect left out) with the trip point of the other inverter, and the read SNM from the butterfly code of the cell bench confirms it. The write check compares the stored one's fall with its bit line at ground (pull-up against access device) with the same trip point, and the write trip from the cell bench's sweep confirms it.

Choices
-------

The goals below are the project's own. They are tighter than the specification's rows, and the rows themselves are held by signoff.

.. list-table::
   :header-rows: 1

   * - goal
     - value
     - what it sets
   * - sleep leakage ratio
     - 10% at tt 27 C, 20% at ff 125 C
     - the diode: the first candidate, widest first, that meets both
   * - hold SNM in sleep at Vd
     - 300 mV at every corner
     - the diode, from below
   * - wake time
     - 0.1 ns at ss -40 C
     - the gated-ground fingers
   * - bitline split ratio
     - 1.05 at every corner
     - the gated-ground fingers
   * - read SNM at the static read rail
     - 180 mV at every corner
     - the gated-ground fingers, and the pull-down width
   * - sleep leakage ratio
     - 50% at every corner
     - the pull-up length

The diode candidates run from 2 um down to the kit's least width of 0.42 um at L = 0.15 um, and then longer at 0.42 um. The gated-ground device is a number of 1 um fingers, found by bisection up to 256. For each pull-up length from 0.30 to 0.60 um the tool takes the diode and the fingers. The cell that misses the fewest leakage goals and then has the lowest leakage ratio at its worst corner is kept. A wider pull-down (1.0 or 1.2 um) is tried only when the read SNM goal fails. Where no diode meets the leakage goals, the one that comes nearest is kept and the goals it misses are written into the sizing file. The hold SNM against the rail and the read SNM against the rail are taken from one ngspice sweep per corner of loop-cut cells at rails 0 to 0.8 V (hold) and 0 to 0.3 V (read), and interpolated.

Results
-------

The sizes below are those of sizing/wake_buffer.json and sizing/log_buffer.json, written by ``make sizing`` (``footer size --rows 16 --cols 16 --name wake_buffer``, then ``footer size --rows 8 --cols 16 --name log_buffer --cell-from sizing/wake_buffer.json``) over the eleven corners. They were written by the code of commit 511cceb before abstol was confined to the leakage runs, so the SNM and write-trip runs of that sizing ran at an abstol of 1e-18, and the tables were the same. The log buffer keeps the wake buffer's cell, because both banks are tiled from one bitcell, and gets its own footer.

.. list-table::
   :header-rows: 1

   * - device
     - model
     - wake buffer (um)
     - log buffer (um)
   * - pull-down
     - nfet_01v8_lvt
     - W 0.84, L 0.15
     - W 0.84, L 0.15
   * - access
     - nfet_01v8_lvt
     - W 0.42, L 0.15
     - W 0.42, L 0.15
   * - pull-up
     - pfet_01v8
     - W 0.42, L 0.35
     - W 0.42, L 0.35
   * - gated-ground
     - nfet_01v8
     - 35 fingers of W 1, L 0.15
     - 18 fingers of W 1, L 0.15
   * - diode
     - nfet_01v8
     - W 0.5, L 0.15
     - W 0.42, L 0.18

The cell ratio is 2 and the pull-up ratio 0.43. The wake goal at ss -40 C sets the gated-ground width of both banks (0.099 ns for the wake buffer and 0.098 ns for the log buffer). The split goal never binds, since a 100 mV split takes 9 to 20 ps and the rail's capacitance of about 1.2 pF takes the read charge, so the predicted split ratio stays at 1.011 to 1.018 for the wake buffer and 1.020 to 1.032 for the log buffer. This is design review DR10's finding, that a static-drop rule would oversize the device. The read SNM at the static read rail (48 to 89 mV for the wake buffer) stays above 200 mV.

.. list-table:: Predictions for the wake buffer at the worst corner of each
   :header-rows: 1

   * - figure
     - worst
     - corner
   * - Vd
     - 0.442 V
     - fs 125 C
   * - sleep leakage ratio at tt 27 C and ff 125 C
     - 9.6% and 19.4%
     -
   * - sleep leakage ratio, every corner
     - 65.5%
     - ss 125 C
   * - wake time
     - 0.150 ns (0.099 ns at ss -40 C)
     - fs 125 C
   * - split ratio
     - 1.018
     - fs -40 C
   * - hold SNM at Vd
     - 408 mV
     - sf -40 C
   * - read SNM at the read rail
     - 203 mV
     - sf 125 C
   * - write trip
     - 639 mV
     - fs -40 C

Every corner's figure is in the sizing files. The hand checks hold at every corner: the stored zero rises to at most 339 mV during a read (ff 125 C) against a trip point of at least 515 mV (sf -40 C), and the stored one falls to at most 129 mV with its bit line at ground. The ngspice figures agree in sense: the read SNM is at least 203 mV and the write trip at least 639 mV.

Goals not met
-------------

The sleep leakage ratio stays above 50% at the hot corners with slow nfets, 65.5% at ss 125 C and 61.3% at fs 125 C, at every pull-up length tried. Two causes were found, both in the kit's junction models. At ss 125 C the junctions of every node at the rail's voltage pass more current into the substrate than the channels bring into the rail, so the rail settles at 0.12 V and the cells' leakage hardly falls. At fs 125 C the junctions of the nodes at vdd (the off pull-down's drain and both access devices) leak about 53 pA a cell whatever the rail does, against 95 pA in all at Vd, by the tool's own tables of that corner. Neither corner is one of the specification's leakage corners (tt 27 C and ff 125 C), where the predictions are 9.6% and 19.4%.

The log buffer's half-size bank leaks half as much into the same rail, so its diode must be weaker. The kit's least width at the shortest length was not weak enough, and a longer diode at that width leaks more (the nfet_01v8 models give the longer device the lower threshold), so the 0.42 by 0.18 um diode is the nearest. It gives 9.5% at tt 27 C, inside the goal, and 20.9% at ff 125 C, against 20%.

Confirmation against the schematic bank
---------------------------------------

``make confirm`` runs each bank's schematic (the xschem simulation netlist, whose devices, footer included, carry the same diffusion estimates as the tool's tables) at every corner. Each run reaches the sleep point by a sweep of wake from vdd to 0 with a nodeset on every storage node, takes the supply current with the rail free and tied to vss, repeats the sweep at a tenth of gmin, and then wakes the bank in a transient seeded with the sleep point. The table below is the wake buffer's, from that run on the tree of commit 511cceb with the Makefile's confirm target as now committed. No bit was lost at any corner of either bank.

.. list-table::
   :header-rows: 1

   * - corner
     - Vd tool (V)
     - Vd ngspice (V)
     - ratio tool (%)
     - ratio ngspice (%)
     - wake tool (ps)
     - wake ngspice (ps)
   * - tt_27
     - 0.342
     - 0.342
     - 9.61
     - 9.55
     - 82.9
     - 85.6
   * - tt_m40
     - 0.393
     - 0.393
     - 3.93
     - 3.63
     - 76.3
     - 77.9
   * - tt_125
     - 0.372
     - 0.372
     - 26
     - 26
     - 106.3
     - 113.9
   * - ss_m40
     - 0.396
     - 0.397
     - 1.69
     - 2.47
     - 99.5
     - 101.1
   * - ss_125
     - 0.122
     - 0.122
     - 65.5
     - 65.5
     - 65.0
     - 69.2
   * - ff_m40
     - 0.394
     - 0.394
     - 6.83
     - 6.79
     - 61.0
     - 62.5
   * - ff_125
     - 0.439
     - 0.439
     - 19.4
     - 19.4
     - 89.8
     - 98.7
   * - sf_m40
     - 0.290
     - 0.290
     - 6.33
     - 7.41
     - 63.4
     - 61.1
   * - sf_125
     - 0.372
     - 0.372
     - 16.3
     - 16.3
     - 102.5
     - 107.1
   * - fs_m40
     - 0.419
     - 0.419
     - 1.24
     - 2.6
     - 101.4
     - 105.2
   * - fs_125
     - 0.442
     - 0.442
     - 61.3
     - 61.3
     - 149.5
     - 163.3

Vd agrees within 0.2% and the wake time within 9.0% at every corner. The tool's wake time is the shorter at every corner but sf -40 C, and at ss -40 C ngspice wakes the bank in 101.1 ps, 1.1 ps over the project's goal of 0.1 ns (the specification's limit is 1 ns). The leakage ratio agrees within 1% at every corner but four at -40 C: tt -40 C (+8.1%), sf -40 C (-14.6%), ss -40 C (-31.4%) and fs -40 C (-52.2%). At the last two the bank draws about 3 pA in sleep. The cause was not found. At ss -40 C a single sleeping cell of the same netlist, run with the rail forced to 0.3966 V, agrees with the tool's supply and rail currents within 5% and 10% (tests/test_equations.py, test_cell_currents_match_one_cell_in_ngspice), while the 256-cell bank without the footer's diffusion drew 12.8 fA a cell against the lone cell's 8.9 fA, and moved by only 0.01% when gmin fell tenfold (a run of footer.benches.bank.sleep made by hand at abstol 1e-18, not committed). The log buffer's run gives the same picture: Vd within 0.1%, the wake time within 8.4%, and the leakage ratio within 2.5% but at ss -40 C (1.54% against 2.22%, -30.5%), fs -40 C (1.11% against 2.04%, -45.8%) and sf -40 C (-5.3%). These misses beyond 30% stood on the pending item sizing:agreement until both banks were held against their extracted netlists with the rail's wiring (The rail's wiring, below), where every figure agrees within 30% at every corner and the cold leakage agrees within 0.6%.

The rail's wiring
-----------------

The equations above count the devices on the rail and nothing else. On the extracted bank that left the wake time 50% to 58% short at every corner (design review TR4), because the rail's wiring adds about 550 fF and the footer reaches the rail and ground through contacts and metal. ``footer wiring`` reads that wiring from the rc extractions of two signed-off cells, the footer and bitcell_2x2, and writes it as a rule per cell and per finger into sizing/wiring.json, which ``make`` writes again from every layout and signoff's rebuilt check holds to the committed file.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - entry
     - taken from
     - value (the wake buffer's cells)
   * - cell_farads
     - every capacitor on vgnd in bitcell_2x2, over its four cells
     - 2.249 fF a cell
   * - finger_farads
     - every capacitor on vgnd in the footer, over its fingers
     - 0.567 fF a finger
   * - drain_ohms
     - the footer's vgnd mesh with 1 A shared by the fingers' rail-side terminals and taken out at the vgnd port: the terminals' mean voltage, times the fingers
     - 208.7 Ohm a finger (5.96 Ohm for 35)
   * - source_ohms
     - the same on the vss mesh, from the fingers' ground-side terminals to the vss port
     - 276.4 Ohm a finger (7.90 Ohm for 35)
   * - strap_ohms
     - met2 at 0.125 Ohm a square over the squares of the vgnd strap through the middle of the bitcell in its GDS
     - 0.935 Ohm a cell

A wiring file gives the tool three changes. The rail's capacitance gains cells times cell_farads and fingers times finger_farads. The gated-ground device's current at a rail voltage V is found with drain_ohms/fingers between the rail and its drains and source_ohms/fingers between its sources and ground, whose drop also lowers the gate drive (the body effect of the raised source is left out), by bisection on the current. The straps form a uniform line of strap_ohms times rows over columns from the footer to the far row, with the cells' capacitance spread along it, in series with the device, and the wake time is that of the far end, so half the line's resistance times the cells' capacitance joins the time constant (its Elmore delay). The split ratio and the read rail use the same current and capacitance.

Most of the series resistance is in the footer's own contacts, not in the straps. Each drain or source column of the fingers, shared by two of them, reaches the band or the vss line through three diffusion contacts, for which Magic's sky130A tech file gives 185 Ohm each, and a run of li (110 contacts on the diffusion of build/gds/footer.gds), so the 35 fingers add 13.9 Ohm to a device whose own resistance V/I at ss -40 C is 29 Ohm at 50 mV and 43 Ohm at 0.4 V (the tool's tables), while the straps add 0.94 Ohm. The bank's own extraction agrees: 1 A spread over the 512 pull-down sources of the reduced rc netlist, with the finger drains held at 0 V, stands 5.9 Ohm above them, against the footer's 5.96 Ohm from finger drains to its port (a hand run of the mesh solve of footer/sizing/wiring.py on build/reduced/wake_buffer.spice, not committed).

``footer predict`` computes the tool's figures for the drawn sizes of a sizing file with a wiring file, and ``footer agreement`` sets them beside the extracted bank's static and timing runs (doc/wake_buffer.rst, Agreement with the sizing tool). ``footer size --wiring sizing/wiring.json`` sizes with the wiring. Both banks were sized without it, and their sizing files keep the predictions made then. With the wiring the tool gives the drawn wake buffer 191.9 ps at ss -40 C, so the bank misses the project's goal of 0.1 ns, though not the specification's limit of 1 ns. By the same equations the goal alone would take about 75 fingers for the wake buffer and 38 for the log buffer (106.4 ps at 70 fingers and 80.8 ps at 100; 106.0 ps at 35 and 80.1 ps at 50 for the log buffer), with the footer's per-finger wiring scaled as the rule says, from a hand run of footer.sizing.equations at ss -40 C on the tables of ``footer predict``. The banks are not sized again here: the footer strip holds its fingers in one row under the array, which would have to be drawn anew for twice as many, and the specification's rows are met with the drawn sizes.

Checks of the tool itself
-------------------------

The tests compare each kind of prediction with a second simulation or a hand solution.

.. list-table::
   :header-rows: 1

   * - prediction
     - compared with
     - result
   * - Vd and leakage ratio
     - written exponential laws of leakage and diode current, solved on paper (0.2 V, e^-1)
     - equal within 1e-5 V
   * - wake time
     - one gated-ground device of 16 fingers discharging 1.2 pF from 0.4 V at ss -40 C in ngspice
     - 196.6 ps against 200.0 ps; with the log term dropped by tests/faults/wake_without_log_term.patch, about 95 ps, which fails
   * - cell rail and supply currents
     - one sleeping cell of the simulation netlist in ngspice at tt 27 C (0.35 V), ss 125 C (0.3 V) and ss -40 C (0.3966 V)
     - within 10% and 5%
   * - Vd, leakage ratio, wake time of the bank
     - ``footer confirm`` above
     - as in the table
   * - wake time through the wiring and a strap line
     - eight fingers at ss -40 C in ngspice, each with 200 Ohm on its drain and 300 Ohm on its source, 0.5 pF at the footer and a ladder of 16 sections (50 Ohm and 1 pF in all) to the far end (tests/test_wiring_second_simulation.py)
     - 704.1 ps against 696.0 ps at the far end, within 10%
   * - wake time of the drawn bank with its wiring
     - the reduced rc bank's timing bench at ss -40 C (the fixture tests/fixtures/wake_buffer_timing_ss_m40.json, from ``signoff sim signoff/wake_buffer.toml timing --corner ss_m40`` at commit a796ae6)
     - 191.9 ps against 197.2 ps (-2.7%), within 10%; without the wiring 99.5 ps
   * - the rail's capacitance, devices and wiring
     - the reduced rc bank at tt 27 C, its vgnd port driven from 0.3 to 0.4 V in 1 ns with the footer off, charge over swing
     - 1770 fF against 1937 fF (-8.6%), within 15%
   * - the wiring rule
     - hand sums on small netlists (tests/cases/wiring_footer.spice, wiring_tile.spice) and the strap's width from the layout script's rules
     - exact

Brute force
-----------

``make brute-force`` makes the wake buffer's footer choice again without the equations. It runs the whole schematic bank's sleep point at tt 27 C and ff 125 C for each of the 16 diode sizes, and then bisects the gated-ground fingers at ss -40 C with a sleep point and a wake transient of the whole bank at each width. It chose the same diode (0.5 by 0.15 um) and 31 fingers against the tool's 35 (97.4 ps at 31 fingers). That run (commit 511cceb) took its bank from the generated netlist/wake_buffer.spice, whose footer fingers carried no diffusion, and that bank woke about 12% faster at ss -40 C than the xschem netlist, whose fingers carry it, so the two choices were not of the same circuit. Since commit 28ac5c3 brute force draws each candidate bank through the xschem views (xschem/generate.py and xschem's simulation netlist) and the netlist/ generator is gone, but the choice has not been run again on that form. With the diffusion, 35 fingers give 101.1 ps in ngspice (see above). The hold SNM and read SNM goals, which the tool takes from loop-cut cells, were not run again by brute force.

.. list-table:: Run times on the 8-core development machine with nothing else running
   :header-rows: 1

   * - run
     - wall time
     - CPU time
   * - ``footer size`` for the wake buffer, tables not cached, six candidate cells with their SNM and write-trip runs (code of 511cceb before abstol was confined)
     - 426 s
     - 2190 s
   * - ``footer brute`` for the chosen cell's diode and fingers alone (511cceb)
     - 773 s
     - 2639 s

The brute force took 1.8 times the wall time of the whole sizing run, which sized six cells where the brute force sized the footer of one. Against the tool's share for one cell (about 70 s of its 426 s), the ratio is about 11.
