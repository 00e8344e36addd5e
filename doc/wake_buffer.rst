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

The table holds every row that signoff measures on the bank, the specification's and the project's own, each with its limit, its worst corner and its figure on the reduced rc netlist, from the sign-off run named in its first line. ``make datasheet RUN="..."`` writes it from that run's folder (build/signoff/wake_buffer by default), together with every other generated table and plot of this datasheet: the static and timing tables, the tool's agreement, the leakage terms and the four plots. A missing run folder, a row without a figure or a garbled values file stops it before doc/ is touched (tests/test_datasheet.py, tests/test_summary.py, tests/test_plots.py).

.. include:: wake_buffer_summary.rst

retention_voltage is the static bench's lost-bit bound (Static bench), and the cells keep their bits below it.

The hold margin is least at sf -40 C and the read margin at sf 125 C. Their butterflies, drawn from the cell with the least margin at that corner, are below.

.. image:: wake_buffer_hold_butterfly.png

.. image:: wake_buffer_read_butterfly.png

Views
-----

.. list-table::
   :header-rows: 1
   :widths: 18 27 27 28

   * - view
     - file
     - made by
     - held by
   * - schematic and symbol
     - xschem/wake_buffer.sch, .sym, with xschem/footer.sch
     - xschem/generate.py from sizing/wake_buffer.json
     - signoff's LVS against the layout
   * - layout
     - build/gds/wake_buffer.gds (not committed)
     - layout/devices.tcl (Magic's device generators) and layout/bank.py (klayout.db)
     - signoff's DRC and LVS, tests/test_layout.py
   * - abstract
     - build/lef/wake_buffer.lef (not committed)
     - layout/lef.tcl (Magic's lef write)
     - signoff's lef check
   * - rc netlist
     - build/reduced/wake_buffer.spice (not committed)
     - signoff extract (Magic, parasitics rc) and footer reduce
     - every bench, which checks its GDS checksum
   * - behavioural model
     - views/wake_buffer.v
     - footer verilog
     - tests/test_verilog.py and signoff's rebuilt check
   * - timing and power
     - views/wake_buffer_CORNER.lib, eleven corners
     - footer liberty, ngspice runs of the rc netlist
     - make views-check, and signoff's rebuilt check at tt 27 C
   * - the rail's wiring rule
     - sizing/wiring.json
     - footer wiring, from the rc extractions of footer and bitcell_2x2
     - signoff's rebuilt check, tests/test_wiring_second_simulation.py

``make`` writes every view into build/, and ``make views`` copies the Verilog, the Liberty and the wiring rule into the tree.

Behavioural model
~~~~~~~~~~~~~~~~~

views/wake_buffer.v is a behavioural Verilog model of the bank for simulation with the node's logic. footer/views/verilog.py writes it from the rows and columns of the sizing file and from three timing figures, and ``make views`` writes it again together with views/log_buffer.v, the 8x16 log buffer's model. Each model is a module named after its bank, with the pins of the table above in the layout's order (wl, bl, blb, wake, vgnd, vdd, vss). wl and wake are inputs and the other pins are inout. The model holds one word per row and does not model vgnd or vss.

In a write, one word line is high while the write drivers hold the two bit lines of each column apart, and each such column stores the level of bl (bl at 1 and blb at 0 store a 1). A write begins as the word line rises on bit lines that are apart, or later, when a column is driven against its stored bit while the word line is high. The word line must then stay high for at least the write window after the latest such start.

In a read, one word line rises while both bit lines of each column are held at 1 by the precharge. From the read window after the word line's rise the bank pulls the bit line of the zero side low (blb for a stored 1, bl for a stored 0), and until then it pulls both bit lines towards x. The pull has pull0 strength, so it overrides a weak1 hold, which stands for the charge that the precharge leaves, and gives way to a strong precharge or write driver, so a testbench can read the split as a sense amplifier would. With wake low and vdd at 1 the bank keeps every word through any number of sleeps.

Breaking a rule makes the words involved x and prints a line that begins with ``angle-footer:`` and gives the instance, the time, the word and the rule. A word line pulse that broke a rule writes nothing until it falls.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - rule broken
     - words lost
   * - a word line rises while wake is low
     - the row's word
   * - a word line rises less than the wake time after wake's rising edge
     - the row's word
   * - a word line is still high when wake falls, so that the row's read current would charge a rail that only the diode holds
     - the row's word
   * - two word lines are high at once
     - the words of every row whose word line is high
   * - a word line falls less than the write window after its write began
     - the row's word
   * - vdd leaves 1
     - every word

A word line counts as high only at 1. A wake that is high from time 0 counts as risen at time 0. A limit is met at equality.

.. list-table::
   :header-rows: 1
   :widths: 20 15 65

   * - parameter
     - default
     - source
   * - WAKE_NS
     - 0.3845 ns
     - the datasheet's guaranteed wake time for wake rising in 50 ps at the pin, 1.3 times the slowest wake of the extracted bank (Results on the extracted bank)
   * - READ_NS
     - 0.5 ns
     - the timing bench's window, from the word line's 50% point to the sample of the split
   * - WRITE_NS
     - 0.3 ns
     - the pattern bench's word-line pulse in a write

views/log_buffer.v takes the log buffer's own guaranteed wake time, 0.3611 ns, and the same read and write windows (doc/log_buffer.rst). The module's time unit is 1 ns with a precision of 1 fs, and the rules compare times in whole femtoseconds, so the generator refuses a figure below 1 fs as well as a figure that is not a positive number, and a sizing file that is missing, is not JSON or lacks whole row and column counts above 0. The rules are checked in behavioural code rather than in a specify block, because iverilog parses specify timing checks but does not run them. yosys defines SYNTHESIS and does not take real variables, so the behavioural code stands inside ```ifndef SYNTHESIS`` and yosys reads the module as a black box with its ports and parameters.

``python3 -m pytest -q tests/test_verilog.py`` writes the 16x16 and the 8x16 models into a temporary folder with the generator, compiles each against tests/verilog/bank_tb.v with ``iverilog -g2012 -Wall``, where no warning may appear, runs it with vvp and reads the results that the testbench prints. The testbench precharges both bit lines before every read and holds them at weak1 afterwards. It writes the checkerboard (a 1 on bl where row plus column is odd) into every word, takes the bank through 20 cycles of sleep and wake, raising no word line until twice the wake time after wake rises, and reads every word back. It then does the same with the inverse.

Each rule of the table is then broken just past its limit: a word line and a write that rise 1 ps after wake falls, a word line at 0.99 times the wake time, a word line that falls 1 ps after wake, the first and the last word line high together for 1 ps in both orders, writes of 0.99 times the write window, and vdd at 0 for 50 ps, awake and asleep. Exactly the words involved must read x, with one message each, and every other word must read back. On the legal side of each limit (1.01 times the wake time and the write window, a word line that falls 1 ps before wake, two word lines 1 ps apart) no word may be lost and no message printed. A sample at 0.99 times the read window must find both bit lines at x, and a sample at 1.01 times it the stored word. The same testbench runs on a 16x16 model generated with other figures (1.2, 0.7 and 0.45 ns), and tests/verilog/tied_wake_tb.v holds wake at 1 from time 0. The test file also checks that the committed views are the generator's output, that yosys reads them without a warning, and that the generator refuses missing or garbled sizing files and bad figures. A missing iverilog, vvp or yosys fails the test.

Liberty
~~~~~~~

views/wake_buffer_CORNER.lib holds one library for each of the eleven corners, written by ``python3 -m footer liberty`` (footer/views/liberty.py) from ngspice runs of the reduced rc netlist in the bank's testbench, one run a corner, and copied into views/ by ``make views``. ``make`` writes the tt 27 C file into build/views, and signoff's rebuilt check holds the committed file to it (Liberty figures within 1%). The other ten corners are written by ``make views`` outside CI: with both banks, CI's two cores have no time for them (about 6 minutes for the wake buffer's eleven), and no row or fault needs them. ``make views-check`` holds every corner of the committed files to the static bench's supply currents within 10% and the ss -40 C constraint to the timing bench. Two of the corners could not have been in the rebuilt check in any case: the sleep leakage of one to two picoamperes at ss -40 C and fs -40 C moved by 0.91% and 1.12% between two rc extractions of the same GDS (Extraction, above, where the cause is given), too close to signoff's 1% to pass every time. The behavioural Verilog files are in the rebuilt check too. Each library has the cell wake_buffer with the pins of the table above, vdd and vss as power and ground pins, wl, bl and blb as buses, and the area of the bank's bounding box in build/gds/wake_buffer.gds (3395.9 um2, signoff's wake_buffer.area_um2).

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - entry
     - how it is measured
   * - leakage_power, when "!wake", and cell_leakage_power
     - The sleep point as the static bench finds it (an operating point with wake low from the checkerboard's nodesets, repeated at a tenth of gmin, which must not move the current by 1%), word lines low and bit lines at vdd: the current from vdd and the 32 bit-line sources, times vdd. The node spends nearly all its time asleep, so this is also the cell's leakage.
   * - leakage_power, when "wake"
     - The same with wake at vdd, from an operating point.
   * - capacitance of wake
     - Charge over swing: the charge that the wake source delivers while wake rises from the sleep point in 50 ps and the rail falls, over the swing of vdd, in one transient of 1.35 ns.
   * - capacitance of wl, bl and blb
     - Charge over swing of wl[0], bl[0] and blb[0] in a transient of the awake bank: wl[0] rises in 10 ps with the bit lines held at vdd by their sources and is integrated for 0.35 ns, then bl[0] and later blb[0] fall in 10 ps with every word line low. The testbench's 15 fF on the column is set to 1 zF while it is measured. Every bit of a bus takes the first bit's figure.
   * - non_seq_hold_rising of wl against wake
     - A word line must not rise for the wake time after wake rises, for wake rising in 50 ps at the pin: the run's wake time, from wake's 50% point until every piece of vgnd has fallen below 50 mV, as the timing bench measures it, plus one word-line edge (10 ps).
   * - non_seq_setup_falling of wl against wake
     - A word line must be low one word-line edge (10 ps) before wake falls, since a row still reading when wake falls charges a rail that only the diode holds (third design review, TR5). The figure is the rule, not a measurement.

.. include:: wake_buffer_liberty.rst

By hand, the wake pin's 35 gates of 1 um by 0.15 um at about 8.4 fF/um2 (4.1 nm of oxide) give 44 fF, and their overlap and fringe at about 0.25 fF/um on each side of each finger another 17 fF, 61 fF against the 64.75 fF measured at tt 27 C; wl[0]'s 32 access gates of 0.42 um by 0.15 um give 17 fF and 7 fF, 24 fF against 26.39 fF with its wiring. A run takes 63 to 71 s a corner (``make built-views`` at commit 3bbf1f8's tree with the Liberty writer added, four corners at a time). Its wake times come out 1.5% to 1.7% longer than the timing bench's at the three corners compared (175.5 ps against 172.6 ps at tt 27 C, 201.6 ps against 198.3 ps at ss -40 C, 299.9 ps against 295.6 ps at fs 125 C, the latter from ``signoff sim`` with the 10 ps step). The two decks differ: the Liberty run holds the bit lines at vdd with their sources, where the timing bench lets them float from a 1 kOhm precharge, and it has no word line rising in the wake's transient. The difference comes from the bit lines alone.

``footer liberty``, as ``make built-views`` calls it but with ``--corner ss_m40`` and an output and run folder of its own, and ``signoff sim signoff/wake_buffer.toml timing --corner ss_m40`` were each run once on the reduced rc bank at commit a796ae6. They gave wake times of 200.5 ps and 197.2 ps (+1.69%). Both decks were then copied, cut after the wake's transient and changed by hand, and each variant was run as the benches run ngspice (``ngspice -D ngbehavior=hsa -b -o deck.log -r deck.raw deck.sp`` with their one-thread .spiceinit). Each was measured as its own bench measures it, and the timing deck with its word line kept low up to the transient's end, as the Liberty writer measures it. The table gives the figures. The Liberty deck with its bit lines floating as the timing bench has them gives the timing bench's figure, and the timing deck with its bit lines held by their sources gives the Liberty run's. The word line's rise and the transient's length leave the wake unchanged to 0.0001 ps, and both decks take the same time points through the wake. Each bit line couples to the rail through 6.7 fF in the reduced netlist, 214 fF over the 32 bit lines. Floating, the bit lines fall by about 65 mV as the rail falls from 396 mV, which leaves less of that coupling's charge for the footer to remove than bit lines held at vdd do. Held through the 1 kOhm precharge for the whole transient, they sag by 16 mV and come back while the rail's tail settles, and the wake is the longest of the variants. Only ss -40 C was run. The other corners and the log buffer were not.

.. list-table:: Wake time at ss -40 C of the two decks and their variants (commit a796ae6)
   :header-rows: 1

   * - deck
     - bit lines in the wake
     - word line 15
     - transient
     - wake time
   * - Liberty run as written
     - held by their sources
     - low
     - 1.325 ns
     - 200.50 ps
   * - Liberty, bit lines as the timing bench's
     - floating (1 kOhm precharge opened to 1 TOhm, .ic at vdd)
     - low
     - 1.325 ns
     - 197.17 ps
   * - Liberty, bit lines through 1 kOhm
     - held through 1 kOhm
     - low
     - 1.325 ns
     - 201.13 ps
   * - timing bench as written
     - floating
     - rises at 1.125 ns
     - 1.63 ns
     - 197.17 ps
   * - timing bench, word line low
     - floating
     - low
     - 1.63 ns
     - 197.17 ps
   * - timing bench, bit lines on their sources
     - held by their sources
     - rises at 1.125 ns
     - 1.63 ns
     - 200.50 ps
   * - timing bench, sources, word line low, Liberty's length
     - held by their sources
     - low
     - 1.325 ns
     - 200.50 ps

``make views-check``, which CI runs after signoff, holds each corner's two leakage states to the static bench's sleep and active supply currents of the same signoff run within 10%, and the ss -40 C constraint to that corner's timing-bench wake_ns plus 10 ps within 5%. It fails when a corner's file is missing or the constraint sits on another pin, names another related pin or another edge (tests/test_liberty.py, with cases for swapped pins, the falling edge, a value twice as large and leakage states swapped). tests/test_liberty.py also reads every committed file with OpenSTA and Yosys, where no warning may appear, and one with OpenROAD after the kit's technology LEF and the bank's LEF (Magic's LEF writer leaves an obsolete NOWIREEXTENSIONATPIN statement in the LEF, on which OpenROAD warns; nothing else may). As second simulations on the 4x2 bank at tt 27 C, the measured wl capacitance is held within 25% to a capacitive divider (wl[0] driven through 50 fF, so its swing is about half the bench's), and the active leakage within 5% to a plain operating point of a deck of its own.

signoff's models checks were run once on the eleven files, outside CI, in a configuration of their own (``signoff run signoff/wake_buffer_models.toml``, ``make models``). Its liberty check passed all 66 items (OpenSTA and Yosys read each file, and its voltage, temperature, pins and area agree with the other views). Its logic check judged nothing ("no output, so no logic to simulate": the bank's only signals besides its inputs are the analog bit lines), and its arcs check stopped with "the libs hold no entry that is simulated here", since the bank has no delay table, so signoff holds neither the leakage nor the pin capacitances to the transistors. The own checks above stand in, and views:wake_buffer stays on signoff/pending with a reason that starts with 'tool:'.

Layout
------

``make layouts`` draws the bank. layout/devices.tcl draws the gated-ground device (35 fingers of 1 um, with the generator's gate contacts, which it puts above and below the fingers in turn) and the diode with Magic's sky130 generators, sized from the sizing file, and stops on a size that the generator would change. layout/bank.py places them with klayout.db into the footer strip and tiles the bitcell 16 by 16 over it. Each step stops with a message on a missing device file, a finger or gate whose drawn size is not the sizing file's, or a pin that lands on no shape of its metal (tests/test_layout.py).

The footer strip (cell footer) lies under the array and is as wide as it, 42.56 um, and 3.185 um tall. From its top edge down it holds the vgnd band on met1, which the bottom row's vgnd rail meets; the gated-ground fingers, whose drains reach the band and whose sources reach a vss line on met1; the wake line on met1, which the gate contacts below the fingers reach, with li bars joining the contacts above and below at both ends of the row of fingers; and a row of substrate ties on its own vss line. The diode stands beside the last finger, its gate joined to its drain on li. Met2 straps at the column pitch carry the array's vss straps down to both vss lines and its vgnd straps onto the band, so no tap touches vgnd. The footer is a signed-off cell of its own (drc, lvs and pex with wiring resistance).

The bank wake_buffer mirrors its rows about their shared rails and its columns about their shared edges, as bitcell_2x2 does, so two rows share each vdd rail and each vgnd rail. The vgnd rails and straps join the footer's band, and the vdd rails, which the cell does not join vertically (doc/bitcell.rst), are carried past the last column and joined by a met2 strap there. Every pin is labelled on metal in the top cell: the word lines on met1 at the left edge, the bit lines on met2, wake on the footer's wake line, vgnd on the bottom rail, vdd on its strap and vss on a vss strap. The bank is 43.985 um by 77.425 um (3405.5 um2, signoff's wake_buffer.area_um2, in ``signoff run signoff/wake_buffer.toml --only drc,lvs,lef`` at commit 75323f3). Its width is the 16 columns' 42.56 um, the vdd strap's 1.3 um beyond the last column and the 0.125 um of tap implant before the first (doc/bitcell.rst, Layout). ``make layouts`` also writes its LEF view, build/lef/wake_buffer.lef, with Magic's ``lef write`` (layout/lef.tcl), taking the pins' order and directions from the schematic; vdd is a power pin, vss a ground pin, and vgnd a signal pin, so that no supply hookup at the level above ties the virtual ground to vss.

The area bench (``python3 -m footer bench area``, the stretch row footer_area) reads build/gds/wake_buffer.gds and divides the footer's bounding box by the bank's width times its height above the footer: 135.55 um2 over 3265.4 um2, 4.151% against the stretch limit of 12% (``signoff sim signoff/wake_buffer.toml area`` at commit 75323f3). It refuses a layout whose labelled pins are not the ports of the netlist that signoff hands it. tests/test_area_bench.py holds the figure to the hand calculation from the cell and strip dimensions: 16 x 2.66 um plus the 1.3 um vdd strap and the 0.125 um of tap implant, by 16 x 4.64 um.

Extraction
~~~~~~~~~~

The bank is signed off with its wiring resistance. ``make layouts`` extracts it with ``signoff extract`` (parasitics "rc"), which writes Magic's flat netlist to build/extracted/wake_buffer.spice: 1572 transistors, 28,854 resistors and 22,020 capacitors. ``python3 -m footer reduce`` then writes build/reduced/wake_buffer.spice, and signoff takes that netlist through the cell's ``extracted`` key, checks it against the schematic, and hands it to every bench. The configuration's ``[vars]`` entry ``reduced`` names it, and the Makefile clears it (``-D reduced=``) for the extraction, since with the key set signoff extract hands back the project's own netlist.

Unreduced, the bank's matrix of about 16,000 equations fills in to about 2.0 million entries under KLU, about 0.35 s a factorisation in a transient (measured on the rc extraction of commit 89e8f61 at tt 85 C with ``rusage all``, as were the 2.3 mV below), and the timing bench's session at ss -40 C took 1116 s against 113 s reduced (the runs below). The fill comes from two sources: the body terminals of every nfet, which Magic attaches to nodes spread over the vss mesh, and coupling capacitors between signal segments far apart in the resistor graph. The reduction removes both with its first two rules. The last two make the netlist smaller without changing the circuit, and every other element is kept as it is.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - rule
     - effect on the wake buffer
   * - Every transistor body on a piece of vss moves to the vss port node. An nfet body on anything but vss, or a pfet body on anything but vdd, stops the reduction.
     - 1060 bodies moved. The body sees the substrate, which Magic lumps into vss, so the mesh node that it lands on has no meaning of its own. The largest body-bias error is the vss mesh's own rise at the bodies, about 2.3 mV at the wake edge and nanovolts in sleep.
   * - Where the couplings between two signal nets (neither vdd, vgnd nor vss) add up to less than 10% of the smaller net's total capacitance, each of them is replaced by two capacitors of its value, one from each end to vss. Couplings to vdd and vgnd are kept.
     - 14,252 couplings of 3563 pairs grounded, 7768 capacitors kept. Every net but vss keeps its total capacitance, which the reduction checks. A grounded coupling loses its Miller effect, so two nets that move together see it as load, and two that move apart lose at most a tenth of their capacitance to it.
   * - Capacitors between the same two nodes are summed into the first of them.
     - 28,504 capacitors merged, most of them grounded halves that join the node's own capacitor to vss, which leaves 7768. The circuit is the same. Only the transient's truncation-error control, which ngspice takes capacitor by capacitor, sees one capacitor where it saw several.
   * - A group of wiring-only nodes (joined by resistors, with no port, capacitor or device terminal on them) is eliminated node by node, the least connected first, wherever the resistors that it leaves between the nodes around it are no more than its own.
     - One group, the vss mesh between the gated-ground and diode devices and the vss port, which holds no capacitor once the first rule has taken the bodies off it: 876 nodes and 8704 resistors become 666 resistors among 37 nodes. Such a node is a fixed linear mix of its neighbours at every instant, so the elimination is exact. Each star-mesh step adds only positive terms, and a dense Schur complement of the same mesh gave the same 666 conductances within 3e-12.

The counts of the last two rules are those that ``make layouts`` printed in the fresh-clone ``.ci/run`` of commit 5df45a5, and the same in that of 68578e0. The Schur complement was a hand run of scipy's sparse LU on the vss mesh of the build of a fresh clone of 38a675a.

Magic names the nodes of the rc extraction, and orders its elements, differently from one run to the next: two extractions of the same GDS (``make`` in two clones of commit 02f7591) held the same resistor, capacitor and transistor values under other node names. The figures move only by the solver's rounding, but at ss -40 C and fs -40 C, where the sleeping bank draws one or two picoamperes and Vd is known to the solver's tolerance, the two reduced netlists gave sleep leakages 0.91% and 1.12% apart (every other Liberty figure moved by under 0.1%). With address randomisation turned off (``setarch -R``) two extractions from the same shell were byte for byte the same, but one started by make, with another environment, was not, so the extraction was left as it is (Liberty, below).

The last two rules were held to the reduction without them on one extraction, since a fresh build's extraction alone moves the cold corners' leakage by about 1% (above). The build of a fresh clone of commit 38a675a was reduced once by that commit's footer reduce and once by that of commit 5df45a5, and ``signoff run --only spec`` ran on each (six cores, outside CI). Of the 275 figures of both banks' static, timing, pattern, cell and area benches and their mismatch samples, 22 moved, the most the leakage ratio at ss -40 C (1.549% against 1.546% on the log buffer, 1.688% against 1.691% on the wake buffer, 0.19%). The wake buffer's pattern transients took 937 s against 1095 s for the two corners, with 10,448 time points against 10,443, and its timing sessions 383 s against 432 s. Timed apart in hand runs of the timing bench at tt 27 C on that build, the merge alone took 38.6 s and the elimination alone 39.6 s, against 42.7 s without either. The merge shortens the device load and the truncation-error pass of every step, and the eliminated mesh (about 5% of the matrix's 16,100 equations) the load of the deck and every reset of the circuit.

The reduced netlist's second line records the SHA-256 of the GDS that it came from. The static, timing and area benches are given the reduced file by ``--reduced`` and stop unless the netlist that signoff hands them is that file, comments aside (signoff drops them), and the GDS still has the recorded checksum (design review TR1). A fault that changes the layout alone therefore cannot be simulated on the good bank's netlist.

The reduction was held to the unreduced rc bank once, outside CI, at ss -40 C (the wake row's corner): the timing bench of commit 540105d was run on build/extracted/wake_buffer.spice and on build/reduced/wake_buffer.spice of the same layout, with the corner header of signoff, the unreduced run through ``python3 -c "import sys; from footer import spice, __main__; spice.HANG_SECONDS = 28800; sys.exit(__main__.main(sys.argv[1:]))" bench timing ...``, since its session outlasts the bench's 900 s guard.

.. list-table::
   :header-rows: 1

   * - figure at ss -40 C, row 15 read
     - reduced
     - unreduced
     - difference
   * - Vd
     - 396.1 mV
     - 396.4 mV
     - -0.08%
   * - wake time
     - 198.6 ps
     - 194.0 ps
     - +2.4%
   * - time to 100 mV of split, rail free
     - 42.3 ps
     - 43.2 ps
     - -2.1%
   * - split ratio
     - 1.022
     - 1.026
     - -0.43%
   * - bank session
     - 113 s
     - 1116 s
     -

The wake time moves by more than 2%. The likely cause, which no run has isolated, is the second rule: the stored-zero nodes of neighbouring cells fall with the rail during the wake, and a coupling between two of them, once grounded at both ends, is load that the gated-ground device must discharge, where unreduced it carried no charge. The change is 4.6 ps on the slow side, against the 1 ns limit and the datasheet's guarantee of 0.3845 ns. The other corners were not run unreduced, since one session there takes about 19 minutes.

Testbench
---------

xschem/wake_buffer_tb.sch places the bank's symbol among the sources that stand in for the decoder, the precharge and the write drivers: vvdd on vdd, vwake on wake, one source on each word line (low) and on each bit line (at vdd), and 15 fF on every bit line outside the bank. The resistor rtie from vgnd to ground is 1e15 Ohm, so the rail is free. The static bench closes it to 1 mOhm for the grounded reference. The bench reads the testbench's simulation netlist, finds each source by the bank pin that it drives, and puts the netlist that signoff hands it in place of the bank's own subcircuits.

The pattern testbench, xschem/wake_buffer_pattern_tb.sch, places the bank among kit devices in place of the bit-line sources, and generate.py writes it beside the first. Its devices belong to the testbench, not to the block.

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - element
     - device
     - connection
   * - MPblN, MPblbN
     - sky130_fd_pr__pfet_01v8, W 2 um, L 0.15 um
     - precharge, between vdd and each bit line, gate on pre_b (low to precharge)
   * - MNblN, MNblbN
     - sky130_fd_pr__nfet_01v8, W 2 um, L 0.15 um
     - write driver, from each bit line to ground, gate on its own source (vwblN, vwblbN)
   * - cblN, cblbN
     - 15 fF
     - the bit-line load of the other testbench
   * - vwlN, vwake, vpre, vvdd
     - sources
     - the decoder's word lines, wake, the precharge enable and the supply

Static bench
------------

``python3 -m footer bench static`` loads the bank once per corner. One ngspice session then finds the sleep operating point, ties the rail, repeats the sleep point at a tenth of gmin and reads the first and the last row with the footer on. The margins and the write trip are measured on small decks cut from the bank's cells, with the rail voltages that the session found.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - method
   * - sleep point
     - The bank stores a checkerboard (a 1 on bl where row plus column is odd), word lines low, bit lines at vdd. One operating point with wake low, with a nodeset on every storage node, at gmin 1e-18 S and abstol 1e-18 A. Vd is the highest piece of vgnd. A cell with less than vdd/2 between its nodes, or with them the wrong way round, has lost its bit. The lost bits are counted and printed. Every operating point of the session is Newton's iteration from the nodesets alone (below).
   * - gmin check
     - The sleep point is solved again at gmin 1e-19 S. The sleep current must move by less than 1%, or the leakage ratio is not printed. Vd must move by less than 1% (or by up to 1 uV, the solver's voltage tolerance, which matters only for a rail near 0 V), or the sleep point is taken from the rail's net current instead (below), as it is where Newton's iteration finds no sleep point or no repeat.
   * - hold_snm_mv
     - Loop-cut half cells of one cell of each group whose devices and storage-net wiring agree, rail at Vd, word line low, bit lines at vdd, swept in 1 mV steps. The smaller lobe of the largest square, least over the cells, and 0 when the bank lost a bit.
   * - read_snm_mv
     - The same with the word line and bit lines at vdd and the rail at the higher of the two active rails found while row 0 and row 15 read with wake high, and 0 when a cell of a reading row lost its bit. The active bank and the read of row 0 are the two points of one DC sweep of row 0's word line, and the read of row 15 is an operating point of its own.
   * - write_trip_mv
     - The four corner cells of the array, each alone with its rail held at its own row's active rail voltage, word line high, one bit line swept down from vdd in 1 mV steps until the cell flips, for both sides of each cell. The least value.
   * - leakage_ratio_pct
     - Current from vdd and the 32 bit-line sources in sleep over the same current with rtie closed, from the same session.
   * - drv_mv
     - A reduced deck of the footer's own devices and one cell, whose rail current a current-controlled source repeats for the rest of the bank. The source's gain is set so that the footer carries at Vd the current that it carries in the bank. vdd then falls from its corner value in 10 mV steps with the bit lines on vdd, and drv is the lowest vdd before the cell first counts as lost. It bounds the retention voltage from above, because the cells are still bistable when the rule is crossed.

Sleep point from the rail's current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The session's operating points are Newton's iteration from the nodesets alone. ngspice's own fallbacks, gmin stepping, source stepping and the transient op (optran), start from zero supplies and leave the nodesets behind, so where Newton fails they land on states with cells flipped against the nodesets. On the cut-diode wake buffer at ss -40 C the op that they gave after 176 s held 128 of the 256 cells against their nodesets, had nodes above vdd, and did not stay put when Newton was started from it (hand runs of the bench's deck from the two-core ``.ci/run`` at commit e098f2a). The bench therefore runs ``optran 1 0 0 0 10u 0``, which keeps Newton's iteration and turns the three fallbacks off, and it reads a sleep point or a gmin repeat that finds no solution as a bank whose sleep point the rail's current must give. ngspice says so in its own words and writes no raw file, and any other error still stops the bench. Where the sleep point finds no solution, the session runs neither the tied rail nor the gmin repeat (it tests ngspice's sim_status, which a failed analysis sets to 1), since the rail's current gives the sleep point and no leakage ratio is printed. On the cut-diode wake buffer that saves the tied rail (21 to 28 iterations, 10 to 13 s) and the gmin repeat (101 iterations, 12 to 23 s) at each of the five -40 C corners whose sleep point failed in the two-core run at commit a01a9b0. No good bank's operating point has needed a fallback at any corner of either configuration.

A rail that no diode holds has no sleep point that an operating point can find at the cold corners. With the diode's drain cut from the rail, only the gated-ground device's off current balances the cells' leakage, and at -40 C the currents that decide the balance are femtoamperes, of the order of the solver's own residue. The operating point then wanders with gmin and can leave the stored branch. Where Vd fails its gmin check, the bench therefore finds the sleep point from the rail's net current, and it prints the method, Vd and the current's resolution.

The search runs on a reduced deck of the footer's own devices and one cell of each kind, a kind being the cells whose devices and storage-net wiring agree, as for the hold margin, and that store the same side. A current-controlled source repeats each simulated cell's rail current for the other cells of its kind, and the rail is pinned by a source, vpin. With the rail, the supply and the lines all held, the cells do not load one another, so at DC the deck carries the bank's rail current but for the drop across the rail's wiring. Its whole search took 40 s at tt -40 C in the release run (doc/release.rst), where a sweep of the whole cut-diode wake buffer's pinned rail at tt -40 C was still running after the bench's 900 s guard. The current in vpin is the rail's net current, positive where the cells would charge a free rail.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - step
     - method
   * - solves
     - At each pinned voltage the pin current is solved at gmin g = 1e-18 S and at g/10, with abstol 1e-18 A, thirty times below the least resolution seen (0.032 fA on the 4x2 test bank) and about two thousand times below the wake buffer's. The current that gmin adds is linear in it, so the current at gmin = 0 is I0 = I(g/10) - (I(g) - I(g/10))/9.
   * - resolution
     - The gmin term |I(g/10) - I0|, plus ngspice's reltol of 1e-3 times the current that the cells deliver into the rail, of which the net current is a small difference, plus abstol for every device terminal on the rail.
   * - branch
     - A step at which any solve leaves a cell's high node less than half of what the rail leaves the cell above its low node has left the stored branch. It is set aside and named.
   * - search
     - 36 steps from 0 V to a step short of vdd, in two DC sweeps (g and g/10), each from the checkerboard's nodesets. The sleep point is the highest accepted step at which I0 is still positive by more than its resolution. The bracket from it to the next accepted step is then swept again in 1 mV steps at g, g/10 and g/100, and the 1 mV steps replace the coarse steps in it. Where the highest accepted positive step of all still has no step within 1 mV above it (the 1 mV steps all left their branch, so a lower coarse step is highest again), the bracket from that step to the next step above it is swept the same way, at most 36 times; the highest accepted positive step then is Vd. A rail whose current stays positive above every accepted step rises to vdd, where every bit is lost.
   * - check
     - At Vd the solve at g/100 must agree with I0 within the resolution, or the bench stops.
   * - figures
     - The hold SNM is taken at Vd, and is 0 with the count of lost bits where the cells are lost by the bench's rule (less than vdd/2 between their nodes), as for an operating point. No leakage ratio is printed, since no sleep current was settled.

The second stage steps in 1 mV rather than halving the bracket. At the cold corners of the cut-diode bank many single solves leave the stored branch, and a bisection that ngspice's control language steers can neither see that nor go back, while a sweep is judged point by point and costs little on the reduced deck.

The later brackets came from the project's CI run of commit 38a675a. There the cut-diode bank at tt -40 C had positive coarse steps at 0.95 V and higher up, its 1 mV steps above the higher one all left their branch, and the bench stopped with 'the steps above 0.95 V start at 1 V, wider apart than 1 mV'. On this machine's build of the same commit (the fresh-clone ``.ci/run`` of 38a675a) the search closed in its first bracket (Vd 1.003 V), and extraction differs from build to build (Extraction). tests/test_sleep_point.py holds the case in steps made for it: with one bracket alone it stops with the same words, and with the later brackets it closes at the bracket below.

tests/test_sleep_point.py holds the search. On the good 4x2 bank at tt 27 C the operating point gives Vd 260.2 mV and the rail current 260 mV, and on the 4x2 bank without its diode at tt 27 C the rail current gives 787 mV against 787.7 mV from a plain DC sweep of the whole bank with its rail pinned. At tt -40 C the same bank's extrapolated current at its sleep point, 2.497 fA, agrees with 2.495 fA at a hundredth of gmin, within the resolution of 0.032 fA. The static bench on that bank with its gmin check made to fail prints a sleep point and a hold figure (``pytest tests/test_sleep_point.py`` at commit 44f6aff).

A butterfly can have five crossings, with a third stable point near q = qb between the two data lobes. The margin is then taken from the two lobes that guard the stored states, and the bench prints a note that names the cell. tests/cases/butterfly_third_point.csv holds such a case (the cell with its pull-downs at the access width, sf 125 C, read, models from libs.tech/ngspice).

drv is set by the lost-bit rule rather than by the end of bistability. At low vdd the rail stays near Vd while vdd falls, so the low node sits at the rail and the cell counts as lost once vdd - Vd falls below vdd/2, which happens before the two inverters lose their gain.

Outside a sample run the bench also writes butterflies.json into its run folder, for the datasheet's plots. For the hold and the read case it holds the rail voltage, the cell with the least margin, that margin (exactly the bench's hold_snm_mv or read_snm_mv) and the cell's two transfer curves against the swept gate, rounded to 0.1 mV.

A sample run, which the header marks with MC_MM_SWITCH=1, prints hold_snm_mv alone. It solves the sleeping bank once for Vd, with mismatch drawn in every device, and then sweeps the loop-cut distinct cells with mismatch drawn afresh. The rail and the margin therefore come from different draws of the same run.

The second simulations are tests. tests/test_bank_second_simulation.py runs the sleeping bank at ff 125 C from a grounded rail for 5 us and holds the rail's end value within 5% of the operating point's Vd, compares the leakage ratio at tt 27 C with the sizing tool's hand calculation at the measured Vd (within 15%), and solves the whole sleeping bank at tt 27 C at the retention deck's drv, where it must hold every bit, and 10 mV below it, where it must lose bits. In its first run (``pytest -s tests/test_bank_second_simulation.py``, on the schematic bank of commit 28ac5c3) the deck gave 570 mV, and the whole bank held there and every cell fell below the lost-bit rule at 560 mV.

A cell cut from the extracted bank keeps its own storage-net wiring, and each shared net (word line, bit lines, vdd, vgnd, vss) is reduced exactly to resistors among the cell's own terminals on it and the net's port, which the deck drives. The reduction is the net's resistor mesh solved with its port held (footer/benches/cells.py, Meshes), so it is exact at DC while no other cell draws current from the net, and on the lone bitcell it gives the figures of its whole wiring: read SNM 199.6 mV at sf 125 C, both in ``make signoff`` at commit 0a37c78, where the cell kept all its wiring, and in ``signoff sim signoff/wake_buffer.toml cell --corner sf_125`` at commit 0512188. The 256 cells of the wake buffer fall into four groups, the four mirror images of the cell, which differ only in their resistance to the shared nets' ports. Each group is measured on the member with the highest resistance from its pull-down sources to the vgnd port, 149.7 to 151.0 Ohm over the four groups (footer.benches.static.rail_contact on the reduced netlist of ``make layouts`` at commit 0512188), since read current through it lifts the low side most.

Leakage terms
-------------

The leakage figures of the static bench are ngspice runs of the kit's BSIM4 cards, so they hold exactly the leakage currents that those cards carry. ``footer leakage-terms`` (footer/views/model_terms.py) finds the binned card that ngspice binds to each device of the bank at its drawn size and reads the parameters that switch or size each term. The table below is its output for sizing/wake_buffer.json, written by ``make datasheet``.

.. include:: wake_buffer_leakage_terms.rst

The sleep leakage is therefore subthreshold and junction current, with the pull-ups' gate-induced drain leakage, and holds no gate tunnelling, which the kit's cards switch off (igcmod and igbmod 0). The junction current is present only because the netlists give every device its drain and source diffusion: the kit's device subcircuits default the areas and perimeters to 0. In the extracted bank they are Magic's drawn diffusions.

Timing bench
------------

``python3 -m footer bench timing`` loads the bank once per corner. One ngspice session finds the sleep point as the static bench does but for its gmin repeat, which the static bench makes at every corner, then runs three transients. The sleep point here only anchors the transients, whose rail must start within 5 mV of it. A bench resistor of 1 kOhm stands between each bit-line source and its bit line. It lets go of the bit line (1e12 Ohm) when the transients start, and .ic holds every bit line at vdd in the transients' own operating points, so the bit lines are precharged and floating, with 15 fF each.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - figure
     - method
   * - wake_ns
     - From the sleep point, wake rises with a 50 ps edge at 100 ps. For each piece of vgnd, the first fall below 50 mV between wake's 50% point and the word line's 50% point, and the latest piece. A piece that does not fall in that window takes the whole window, which fails the row. The transient checks that the rail starts within 5 mV of the sleep point's Vd.
   * - wake_read_errors
     - In the same transient, the word line of the row farthest from the footer starts to rise 1 ns after wake's 50% point, with a 10 ps edge, so a rail piece that never falls takes a window of 1.005 ns, past the 1 ns limit. The sign of each column's split at 100 mV, or at the end of the 0.5 ns window, is the bit read. The count of wrong bits, plus every cell of the bank that no longer holds its bit at the end.
   * - split_ratio
     - A transient with wake high throughout, so the bank is active and settled, and the same word line rising at 0.1 ns: the time from the word line's 50% point to 100 mV of split, slowest column, over the same with rtie closed.

The row read is the one whose word-line pin lies farthest from the wake pin in the layout that the reduced netlist records, row 15 at the top of the array; on a netlist without a layout the bench reads the last row, which layout/bank.py also draws farthest from the footer. Each transient keeps only the bank's own nets (the rail pieces, wake, vdd, the word line read, the bit lines and the cells' storage nodes) and the sources' currents, with a largest step of 25 ps, 161 time points a corner in all, whose split runs have a window of 0.2 ns. The bench prints its time points and seconds. The step was 4 ps until the pattern bench needed CI's time, and 10 ps until the log buffer did. Against 10 ps, 25 ps moved the wake time by -0.70% at tt 27 C (171.4 ps against 172.6 ps), -0.55% at ss -40 C (197.2 ps against 198.3 ps) and -0.37% at fs 125 C (294.5 ps against 295.6 ps), the split ratio by at most 0.1%, and took 68.5 to 72.8 s of bank session a corner against 76.1 to 87.8 s (hand runs of the bench on the rc netlists and headers of the two-core ``.ci/run`` at commit 7ad6701, six at once on six cores). ``signoff sim -j 4 signoff/wake_buffer.toml timing`` on the tree of commit e632c1c with the step at 10 ps moved every corner's wake time by -0.07% to -0.19% and its split ratio by -0.00% to +0.04% against the 4 ps runs of the two-core ``.ci/run`` at that commit, read the same bits, and took 50 to 55 s a corner on four otherwise idle cores against 76 to 88 s on CI's two, in 282 time points rather than 613.

The bench also writes wake.json into its run folder: the wake gate voltage, the piece of vgnd that fell last (the one that sets wake_ns) and the piece that fell first, against time from wake's 50% point, from 50 ps before it until 100 ps after the last piece fell below 50 mV, with wake_ns and Vd. The transient's own points are kept, so the last piece crosses 50 mV at wake_ns, unless the window holds more than 400, when 400 evenly spaced points are interpolated.

The plot below is wake.json of the ss -40 C run, the corner that the wake row names.

.. image:: wake_buffer_wake_rail.png

The bench's resistor of 1 kOhm, rather than 1 mOhm, keeps the sleep point's currents resolvable: a sleeping bit line's femtoamperes through 1 mOhm drop less than the solver resolves.

Pattern bench
-------------

``python3 -m footer bench pattern`` runs the node's use of the bank at tt 27 C and ff 125 C, the corners of the pattern row. The bank starts awake from an operating point that holds the inverse of the checkerboard, so that every write of the first pattern flips its cell. Then, for the checkerboard and again for its inverse:

1. Each of the 16 words is written in turn. The precharge turns off and the write drivers pull the zero side of every column low, the word line rises 50 ps later for 300 ps, and 50 ps after it falls the drivers let go and the precharge turns on for 300 ps.
2. Twenty cycles of sleep and wake follow. wake falls with the timing bench's 50 ps edge and stays low for 4 ms, with the word lines low and the bit lines precharged, then rises, and stays high for 1 ns after its 50% point (the timing bench's read delay).
3. After the twentieth wake the 16 words are read. The first word line rises 1 ns after wake's 50% point, as in the timing bench, 20 ps after the precharge turns off. Each bit line pair is sampled 0.5 ns after the word line's 50% point (the timing bench's window), the word line falls, and the precharge restores the bit lines for 300 ps before the next word.

A bit is read right when bl minus blb has split by at least 100 mV in the stored direction at the sample. The row's figure, errors, is the count of bits read wrong or split by less over both patterns (512 bits), and the bench prints each with its pattern, row, column and split.

The rail's level at the end of each sleep is the highest piece of vgnd when wake starts to rise. Before the transient the bench finds Vd by the static bench's operating point with wake low, from the checkerboard's nodesets, in an ngspice run of its own, and a sleep that ends more than 10% from that Vd stops the bench with an error, so that a sleep too short to reach its sleep point is never counted as a pass. The bench prints all 40 end levels.

The sleeps are phases of the one transient, with a largest step of 500 us, rather than operating points. Both were measured on the reduced rc bank at tt 27 C (hand runs of the decks of ``signoff run`` at commit 664392d on one core, ``rusage``). An operating point with wake low, seeded by nodesets as an op after a transient would need to be, took 19 Newton iterations and 5.8 s, and since ngspice reads nodesets when it parses a deck, each sleep seeded from the last state would also pay for a fresh load of the bank, about 6.3 s, so about 12 s a sleep. A 3 ms transient from the awake bank with wake falling took 105 time points and 8.9 s, and left the rail at 337.8 mV against Vd 342.2 mV (1.3% short); 2 ms left it 8.6% short. In the pattern bench each 4 ms sleep takes 40 time points. A transient phase also keeps each cell's state as the circuit leaves it, with no seeding step that could put a lost bit back. The largest step was chosen from two runs of the bench at tt 27 C: 50 us gave 7820 time points and 779 s, 500 us gave 5100 points and 586 s, and both ended every sleep within 0.14% of Vd.

The transient's own operating point, every write, wake and read edge lies on a corner of a pwl source, which ngspice takes as a breakpoint, and the transient saves only the rail pieces, wake, vdd, the word lines, the bit lines and the cells' storage nodes.

In the two-core ``.ci/run`` on a fresh clone of commit e632c1c both patterns read back without an error at both corners, 512 bits each. At tt 27 C every sleep ended with the rail at 342.0 mV against Vd 342.2 mV (the worst, checkerboard sleep 11, 0.05% short), and at ff 125 C at 437.5 mV against 439.8 mV (the worst, inverse sleep 2, 0.53% short). The bench took 588 s at tt 27 C and 613 s at ff 125 C, in 5100 and 5181 time points, one bank load each.

The first read of each run is held against the timing bench as a second simulation: the time from the first word line's 50% point to 100 mV of split on the slowest column was 30.67 ps at tt 27 C and 24.23 ps at ff 125 C, against 29.86 ps and 23.66 ps for the timing bench's read of the active bank in the same CI run (2.7% and 2.4% longer; the pattern bench reads row 0 after a wake, through a precharge pfet that turns off 20 ps before the word line rises). tests/test_pattern_bench.py, test_first_read_splits_as_fast_as_the_timing_bench_reads, holds the same comparison within 10% on the 4x2 bank at tt 27 C (12.70 ps against 11.99 ps), and test_a_cell_that_cannot_hold_a_one_in_sleep_is_counted_alone runs that bank with one cell whose bl-side pull-up takes its supply from wake: the bench counts its one bit in the inverse and no other.

Results on the extracted bank
-----------------------------

signoff holds every row to the reduced rc netlist of the bank (Extraction, above). In ``make signoff`` at commit 5a5b654 (both banks side by side on six cores) every row that has a bench is met at every corner it names (Summary, above), and the tables below are that run's static and timing benches at every corner, generated by ``make datasheet``. The tool columns are the sizing tool's figures for the drawn sizes with the rail's wiring (Agreement with the sizing tool, below), and each difference is taken against the bench's figure.

.. include:: wake_buffer_static.rst

.. include:: wake_buffer_timing.rst

The leakage ratio of the two corners that the row names is 9.606% at tt 27 C and 19.37% at ff 125 C. It reaches 60.9% at fs 125 C and 60.71% at ss 125 C, corners that the row does not name, where the sizing tool also predicted it. No bit was lost in sleep or in a read at any corner.

Before the bank was signed off with its resistance, Magic's extraction with coupling capacitance alone gave the same rows within 5% but two (``make signoff`` at commit 0a37c78): the wake time at ss -40 C was 0.1308 ns against 0.1972 ns now, and the least read SNM 208.6 mV at sf 125 C against 199.4 mV. The rail's resistance lengthens the wake by about half at every corner, since the gated-ground device discharges the rail through its own contacts and the straps, and it lowers the read SNM, since read current through each cell's contacts and the rail's wiring lifts the stored zero. The worst wake, 0.2945 ns at fs 125 C (0.2958 ns in the runs that set it, at a 4 ps step), sets the datasheet's guarantee of 1.3 times it, 0.3845 ns for wake rising in 50 ps at the pin, which the project's own row wake_guarantee holds at every corner. With wake driven by the kit's sky130_fd_sc_hd__buf_2, the wake buffer misses the guarantee at ss -40 C and fs 125 C. The guarantee was set from the timing bench's runs of ``signoff run signoff/wake_buffer.toml --only spec`` started at commit acc16f1, and the timing bench's steps of 10 ps and then 25 ps (Timing bench, above) have since moved it by under 0.6%.

The comparison below with the schematic bank was generated by ``make compare`` at commit 0a37c78, on the capacitance-only extraction, and was not run again on the rc bank.

The table sets the extracted figure of every row at every corner beside the schematic figure. It is generated by ``make compare``, which runs the static and timing benches on xschem's simulation netlist with the corner headers of that same ``make signoff`` run. Each difference is the extracted figure's, taken against the schematic figure.

.. include:: wake_buffer_compare.rst

The causes of the differences above 5%:

- Wake time, 23% to 65% longer at every corner: the extraction adds 552 fF of wiring capacitance coupled to vgnd (its rails, straps and the footer's band, summed over the extracted netlist at tt 27 C), which the gated-ground device must discharge along with the stored-zero nodes. The longest is 220.8 ps at fs 125 C, and the wake row's own corner, ss -40 C, gives 130.8 ps against 1 ns.
- Vd at ss 125 C, 161.7 mV against 122.3 mV (+32%), and the leakage ratio there (-7.3%): the layout's gated-ground fingers share their drains and sources, so each finger carries 0.165 um2 of drain diffusion and 1.33 um of perimeter, where xschem's estimate for a lone finger is 0.29 um2 and 2.58 um. At 125 C the footer's drain junctions leak to the substrate, and the schematic footer, with nearly twice that junction, holds the rail lower. The other hot corners move by under 4%.
- Leakage ratio at the cold corners (tt -40 C +7.2%, sf -40 C -22.5%, ss -40 C -30.5%, fs -40 C -36.5%): at -40 C the sleeping bank draws 1 to 10 pA, much of it through the junctions whose areas and perimeters differ as above, so the ratio follows the drawn diffusions. None of these corners is named by the leakage row, which holds tt 27 C (+0.0%) and ff 125 C (-0.3%).
- drv at tt 125 C (+35.7%), fs 125 C (+21.7%) and ss 125 C (+6.3%): the retention deck starts from the bank's Vd, which is 2.4%, 3.6% and 32% higher there, and its lost-bit rule is crossed at a higher supply. drv is a stretch row with no bound.
- Read SNM at ff 125 C, 242.5 mV against 230.7 mV (+5.1%): the extracted pull-downs carry Magic's drawn diffusion (0.2646 um2 of drain against xschem's 0.2436 um2), and an extraction without wiring resistance has no contact resistance in the read path, which lowered the lone cell's read SNM by 3.8% in its own extraction with resistance (doc/bitcell.rst). Every other corner of the read SNM moves by under 5%.

Hold SNM, write trip, read errors and the split ratio move by under 5% at every corner.

Results on the schematic bank
-----------------------------

Before the layout existed, the rows were held to the schematic bank (xschem's simulation netlist) at the eleven corners, in ``make signoff`` at commit 6518c70. Every row was met at every corner. The least margins were a hold SNM of 408.3 mV at sf -40 C, a read SNM of 202.8 mV at sf 125 C and a write trip of 650.6 mV at fs -40 C. The leakage ratio was 9.548% at tt 27 C and 19.42% at ff 125 C. The wake time was 0.1011 ns at ss -40 C and at most 0.1633 ns at fs 125 C, and the split ratio at most 1.015. The sizing tool's Vd agreed within 0.2% and its wake time, without the wiring, within 9.0% at every corner. Its leakage ratio missed by -31.4% at ss -40 C and -52.2% at fs -40 C, as ``footer confirm`` found (doc/sizing.rst); on the extracted bank, whose cold leakage follows the drawn diffusions, it agrees within 0.3% at both.

Agreement with the sizing tool
------------------------------

The sizing tool predicts Vd, the wake time and the leakage ratio from device tables, and the requirements hold it to ngspice within 30%. ``footer predict`` computes the three for the drawn sizes with the rail's wiring rule (doc/sizing.rst, The rail's wiring), and ``footer agreement`` sets them beside the extracted bank's static and timing runs. The table below comes from ``make datasheet`` on the run of commit 5a5b654, and ``make agreement-check`` holds the same comparison on every CI run, where a miss beyond 30% fails.

.. include:: wake_buffer_agreement.rst

The worst agreements are all at ss 125 C: Vd -24.2% (122.5 mV against 161.7 mV), the wake time -26.1% (114 ps against 154.2 ps) and the leakage ratio +7.8%. At 125 C the footer's drain junctions leak to the substrate, and the tool's tables give each finger a lone device's diffusion (0.29 um2 of drain, against the 0.165 um2 of a layout finger that shares its drain with a neighbour), so the tool's footer draws more and holds the rail lower, as the schematic footer did (the comparison in Results on the extracted bank, above). A lower rail then discharges sooner. Elsewhere Vd agrees within 3.5%, the wake time within 8.9% (fs 125 C) and the leakage ratio within 1.7%. Without the wiring the tool's wake time was 50% to 58% short at every corner (the column 'no wiring').

Footer width
------------

``make width-study`` runs the timing bench outside CI on the schematic bank with the gated-ground device cut to whole fingers nearest to 1/32, 1/16, 1/8, 1/4, 1/2 and 1 of its 35 fingers, at ss -40 C (the wake row's corner) and fs -40 C, where the split ratio is as high as at ss -40 C (1.015 at both). The quarter-width fault's bank is the 9-finger row.

.. include:: wake_buffer_width.rst

The wake time grows about as the inverse of the width, from 0.10 ns at 35 fingers to 0.79 ns at 4, and at 2 fingers or fewer the rail has not fallen below 50 mV when the word line rises, so the bench gives the whole window of 1.005 ns and the row fails there. The split ratio moves only from 1.015 to 1.02 over the whole study, because the rail's own capacitance supplies a read's charge, and no width of the study fails the 1.1 limit. The quarter-width fault's bank (9 fingers) wakes in 0.369 ns at ss -40 C and splits at 1.019 times the tied bank, so neither of its entries is caught, as design review DR1 expected.

Mismatch samples
----------------

Each of the 30 samples that signoff draws at tt 27 C reads the extracted bank's netlist but does not simulate the whole bank (second review SR1). The static bench builds the reduced deck of the footer's devices and the first cell of the checkerboard, each with the sample's mismatch, lets a mirror repeat the cell's rail current for the other 255 cells, and takes Vd from one operating point. It then sweeps that cell's butterfly with its rail held at Vd, in a deck of its own, where ngspice draws the cell's mismatch again. A cell that loses its bit in the reduced deck has a hold SNM of 0. A sample takes about 3 s, against about 60 s for a corner of the static bench.

The mirror makes every cell leak as the sampled one does, so each sample moves Vd by the whole bank's share of that cell's mismatch, which widens the spread of Vd rather than averaging it over 256 cells. Without mismatch the reduced deck gives the whole bank's Vd and hold SNM: tests/test_bank_second_simulation.py, test_sample_deck_matches_the_whole_bank, gave 0.34214 V against 0.34213 V and 546.8 mV against 546.8 mV on the schematic bank at tt 27 C.

In the two-core ``.ci/run`` at commit aa2b891, on the reduced rc bank, the least hold SNM was 518.9 mV (sample 30) against the every-sample limit of 150 mV, and the mean less three sigma 495.83 mV against the stretch limit of 100 mV; the capacitance-only bank gave 518.9 mV and 495.84 mV in ``make signoff`` at commit 0a37c78. The schematic bank's whole-bank samples of commit 6518c70 gave 506.3 mV and 497.9 mV.

The histogram below is the 30 samples of ``make signoff`` at commit 5a5b654, the same figures as the runs above.

.. image:: wake_buffer_samples.png

``make montecarlo`` runs 500 fixed-seed samples of the same sample mode at tt 27 C on the reduced rc bank, outside CI (``signoff sim --samples 500 --corner tt_27``), and ``footer montecarlo`` writes the table below from the samples' records. Its run at commit e632c1c with JOBS=4 took about 7 minutes on four cores, 1359 s of sample bench time in all. signoff's own statistic over the same run agreed: mean less three sigma 500.26 mV, least 504 mV (sample 272).

.. include:: wake_buffer_montecarlo.rst

The spread is narrow against both limits: the least of 500 samples lies 354 mV above the every-sample limit of 150 mV, and the mean less three sigma 400 mV above the stretch limit of 100 mV.

Plots
-----

footer/views/plots.py draws the datasheet's plots from the records and values files of one sign-off folder, such as build/signoff/wake_buffer, as PNG files of 600 by 400 pixels. Each butterfly is taken at the worst corner of its row in the limits file, the corner with the least figure for a row with a min limit. The sample runs are not corners.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - file
     - content
   * - NAME_hold_butterfly.png
     - butterflies.json's hold case at the corner with the least hold_snm_mv, with the largest square of each lobe
   * - NAME_read_butterfly.png
     - butterflies.json's read case at the corner with the least read_snm_mv
   * - NAME_wake_rail.png
     - wake.json at ss -40 C, with the 50 mV level and wake_ns
   * - NAME_samples.png
     - histogram of hold_snm_mv over the sample runs that the limits file's sample rows ask for, in 10 mV bins

Every file carries the command and commit that made the run. A missing folder, record or values file stops the plots, as do a garbled values file, a count of samples other than the limits file's, and a values file whose margin or wake time is not its record's figure, which means that the file is from another run.

Faults
------

Ten entries of the fault table are planted by signoff in a copy of the project in every run. A patch that changes both the schematic and the layout is built with ``make netlists layouts``, so that the schematic, the layout, the rc extraction and the reduced netlist all follow it. A patch to the layout alone is built with ``make netlists drawn``, since signoff extract writes no netlist for a layout that fails LVS, and the copy keeps the good bank's reduced netlist, which the benches then refuse on its layout checksum. The outcomes are those of ``signoff run signoff/wake_buffer.toml --release`` on the tree of commit 1c2e4ea (doc/release.rst), but for opened_diode_rail_hold, whose bench changed after that run (below).

.. list-table::
   :header-rows: 1

   * - entry
     - patch
     - expected to fail
     - outcome
   * - pulldown_at_access_width
     - tests/faults/pulldown_at_access_width.patch, the pull-downs at 0.42 um in sizing/wake_buffer.json
     - spec:read_snm
     - caught: read SNM 92.93 mV at sf 125 C against 120 mV (the other ten corners from 120 mV up to 298.9 mV). The bitcell's layout script draws this width with mcons outside li and an li spacing error, so the copy fails DRC too; LVS still matches.
   * - rail_short_leakage
     - tests/faults/rail_short_leakage.patch, a poly resistor (res_generic_po, 0.33 um by 0.35 um, about 62 Ohm at tt) from vgnd to vss in both the footer schematic and the footer layout
     - spec:sleep_leakage
     - caught: leakage ratio 100% at tt 27 C and 99.84% at ff 125 C against 50%
   * - rail_short_lvs
     - tests/faults/rail_short_lvs.patch, a met1 bridge from the footer's vss line to its vgnd band, in the layout only
     - lvs
     - caught by lvs: the ports vgnd and vss are shorted in footer and wake_buffer
   * - opened_diode_lvs
     - tests/faults/opened_diode.patch, the li link from the diode's gate contact to its drain cut short in layout/bank.py
     - lvs
     - caught by lvs: the diode's gate is a net of its own in footer and wake_buffer
   * - opened_diode_hold
     - the same patch
     - spec:hold_snm
     - not caught, a listed miss on signoff/pending: the static bench stops at every corner because the reduced netlist is the good layout's (its checksum differs from the patched GDS), and signoff counts an error as no catch. On the capacitance-only bank, which signoff extracted itself, the floating gate left the sleep point to gmin at ff -40 C and fs -40 C and the bench refused it there (``make signoff`` at commit 0a37c78).
   * - opened_diode_rail_hold
     - tests/faults/opened_diode_rail_hold.patch, the same layout cut with the diode's gate and drain on a net of their own (diode_drain) in the footer schematics, so that LVS matches
     - spec:hold_snm
     - caught: hold SNM 0 at seven corners, with every bit lost (below)
   * - opened_diode_rail_lvs
     - tests/faults/opened_diode_rail_lvs.patch, the mcon from the diode's drain column to the vgnd band left out in layout/bank.py, so the diode's drain and gate form a net of their own
     - lvs
     - caught by lvs: vgnd lacks the diode's gate and drain in footer and wake_buffer
   * - quarter_width_footer_wake
     - tests/faults/quarter_width_footer.patch, 9 of the 35 gated-ground fingers in sizing/wake_buffer.json
     - spec:wake_time
     - not caught: 0.6604 ns at ss -40 C against 1 ns, a listed miss on signoff/pending
   * - quarter_width_footer_bitline
     - the same patch
     - spec:bitline_split
     - not caught: 1.028 at ss -40 C and fs -40 C against 1.1, a listed miss on signoff/pending
   * - quarter_width_footer_datasheet
     - the same patch
     - spec:wake_guarantee
     - caught: 0.9799 ns at fs 125 C against the guarantee of 0.3845 ns, and every corner misses it (the least 0.4374 ns)

The diode's drain cut from the rail in both views is the entry opened_diode_rail_hold. With the diode gone only the gated-ground device's off current holds the rail, which rises until the cells' own leakage falls to that current. At the six corners at 27 C and 125 C Newton's iteration from the stored states finds the sleep point and it passes its gmin check. At the five corners at -40 C the cells' leakage and the off current are femtoamperes, Newton's iteration finds no operating point, and the bench takes the sleep point from the rail's net current (Static bench, Sleep point from the rail's current). Before commit 4c30dd1 ngspice's gmin stepping, source stepping and transient op found an operating point at three of those corners, with cells flipped against the nodesets (Static bench). The table gives every corner of the two-core ``.ci/run`` on a fresh clone of commit 7c729c6 (CI=true, an empty HOME, ``taskset -c 2,3``), in which signoff reported the entry caught by spec:hold_snm, 0 mV at tt 27 C with 7 of the 11 values below 150 mV. The last column is the hold butterfly drawn at the same Vd, which the bench notes where lost bits set its figure to 0, and the last the bench's own phases added up at that corner.

.. list-table:: opened_diode_rail_hold, the diode's drain cut from the rail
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
     - 1.2156
     - 256
     - 0
     - 241.9
     - 76
   * - tt -40 C
     - rail current, resolution 2.12 fA
     - 1.0030
     - 256
     - 0
     - 326.8
     - 129
   * - tt 125 C
     - operating point
     - 0.6429
     - 0
     - 465.1
     - 465.1
     - 61
   * - ss -40 C
     - rail current, resolution 2.17 fA
     - 0.7840
     - 0
     - 363.2
     - 363.2
     - 122
   * - ss 125 C
     - operating point
     - 0.1624
     - 0
     - 569.1
     - 569.1
     - 65
   * - ff -40 C
     - rail current, rises to vdd
     - 1.9800
     - 256
     - 0
     - none, rail at vdd
     - 88
   * - ff 125 C
     - operating point
     - 1.4528
     - 256
     - 0
     - 202.3
     - 63
   * - sf -40 C
     - rail current, rises to vdd
     - 1.6200
     - 256
     - 0
     - none, rail at vdd
     - 108
   * - sf 125 C
     - operating point
     - 1.0101
     - 256
     - 0
     - 199.4
     - 60
   * - fs -40 C
     - rail current, resolution 2.1 fA
     - 0.8050
     - 0
     - 357.1
     - 357.1
     - 349
   * - fs 125 C
     - operating point
     - 1.4581
     - 256
     - 0
     - 0
     - 65

The catch rests on the bench's lost-bit rule. A cell whose nodes are less than vdd/2 apart counts as lost, and any rail above vdd/2 leaves every cell less than that. The butterfly at the same Vd still shows more than 150 mV at four of the seven corners that the rule catches, and falls below it only at fs 125 C, where the half cells have no gain left, and at ff -40 C and sf -40 C, where the rail rises to vdd and no butterfly is drawn. At tt 125 C, ss 125 C, ss -40 C and fs -40 C the rail stays below vdd/2 and the margin holds.

The cold corners' sleep points are known only to the solver's residue. At the three rail-current corners with a resolution the deciding current at Vd is close to it, and each search set aside many of its 1 mV steps because a solve had left the stored branch. The same corners move between runs of the same sources, since Magic names and orders the extracted nodes differently from one extraction to the next. In the fresh-clone ``.ci/run`` at commit 151a6de on cores 2 to 7, the same benches but for the hold butterfly at vdd, tt -40 C rose to vdd with every bit lost and ff -40 C settled at 1.209 V, and fs -40 C lost every bit at 0.871 V. In the two-core run at commit e098f2a, before the bench kept to Newton's iteration, ss -40 C, ff -40 C and sf -40 C took operating points from ngspice's other methods, with every bit lost.

The entry's eleven corners took 1189 s of bench time in the two-core run, against 2510 s in the fresh-clone run at commit 543753d. The rail-current search decides most of it and varies with the extraction: 251 s at fs -40 C in this run, 38 s on the build of the run at commit 151a6de.

The two quarter-width entries of the specification are not caught because the footer is sized for the project's own wake goal, far inside the 1 ns limit, and because the rail's own capacitance supplies a read's charge; the footer-width study above is their analysis, and the footer is not made smaller to catch them. The datasheet's row catches the same patch: its slowest wake, 0.9817 ns at fs 125 C, lies above 1.5 times the guarantee (0.577 ns).

The schematic's short is a resistor rather than a label, since xschem refuses to netlist a label that joins vgnd to vss. In a scratch copy a metal resistor (res_generic_m1, and the li one) in both views passed DRC and LVS, but Magic 8.3.629 exited on signal 11 in the extraction with resistance, so the short is a poly resistor, whose extraction runs.

Cost
----

Every bank bench prints its phases after its figures: the bank's netlist read, the load of the deck into ngspice, each analysis of the bank's own ngspice session with its Newton iterations and time points, and the decks of their own (butterflies, write trips, the retention deck, the rail-current search). ``python3 -m footer runs`` adds them up for each bench over the corners and for each fault entry, and CI prints both. On the wake buffer at tt 27 C a static corner spends about 9 s loading the bank into ngspice, 3 s on the sleep point, 5 s each on the tied rail, the gmin repeat and the read of row 15, 7 s on the active bank and the read of row 0, and 10 s on its decks of their own, and a timing corner about 6 s loading, 2.5 s on the sleep point and 13.5, 8 and 7.3 s on its three transients (the fresh-clone ``.ci/run`` at commit 151a6de on cores 2 to 7, whose logs are the fixtures of tests/test_phases.py). Two costs of ngspice set the floor of every analysis of the whole bank. Each analysis after the first resets the circuit, and the reset takes each transistor's internal nodes out of a list that it walks from its head, about 2.5 s on the 16x16 rc bank. Each Newton iteration that holds the nodesets compares every nodeset node with every node of the matrix, about 0.2 s an iteration against 0.03 s without nodesets (hand runs of the static bench's tt 27 C deck from the two-core run at commit e098f2a, with ``rusage`` and ``perf``).

Four changes came from those phases. The sleep point is one operating point rather than a sweep of wake in four steps: every step of the sweep started again from the nodesets, so the sweep repeated the op four times, and the op alone gives the sweep's sleep point bit for bit at tt 27 C and ss -40 C, in 3.0 s against 12.4 s (the same hand runs, on the decks of those two corners). The active bank and the read of row 0 are the two points of one DC sweep, with the same currents and rails bit for bit and one reset fewer. The timing and pattern benches leave the gmin repeat to the static bench. The static bench's operating points are Newton's iteration alone, so the cut-diode bank's cold corners no longer spend minutes in ngspice's other methods before the bench turns to the rail's current (Static bench).

On the tree and build of the two-core run at commit e098f2a, the benches of commit 069e4b6 repeat every static, timing and pattern figure of both banks at every corner to the printed digit (``signoff sim`` of the three benches with ``--samples 0`` on that tree). A fresh build moves the leakage ratio at the cold corners by up to 0.65% (the wake buffer's 1.230% to 1.238% at fs -40 C and 1.691% to 1.681% at ss -40 C in the fresh-clone run at commit 151a6de), because Magic names and orders the extracted pieces differently from one extraction to the next and the sleep current at -40 C is settled only to the solver's tolerance. The benches of commit 117f55c give the same 1.681% and 1.238% on that new build.

``.ci/run`` on a fresh clone of commit 7c729c6, with CI=true and an empty HOME, held to two cores by ``taskset -c 2,3`` with the other six cores idle for most of the run, took 4741 s and ended green with SIGNOFF OPEN for both banks. The table sets its parts beside those of the run at commit e098f2a, from signoff's own times and pytest's, and beside two later runs: commit a01a9b0, whose rail-current search solves the next open bracket below (Static bench), commit 5df45a5, which adds the last two rules of the reduction (Extraction), and commit 2b46181, which also moves the code into its four rooms (README) and leaves the tied rail and the gmin repeat unrun where Newton finds no sleep point (Static bench). All three were fresh clones under ``taskset``, a01a9b0 on cores 0 and 1 and the other two on cores 2 and 3, each beside another such run or lighter runs on the remaining cores, and all three ended green with SIGNOFF OPEN for both banks.

.. list-table:: two-core ``.ci/run``, seconds
   :header-rows: 1

   * - part
     - commit e098f2a
     - commit 7c729c6
     - commit a01a9b0
     - commit 5df45a5
     - commit 2b46181
   * - unit tests
     - 168
     - 169
     - 178
     - 154
     - 151
   * - make, signoff's layout checks, views-check and agreement-check
     - 258
     - 242
     - 241
     - 239
     - 225
   * - wake buffer, spec group
     - 1368
     - 1231
     - 1198
     - 1012
     - 968
   * - wake buffer, fault entries
     - 4014
     - 1968
     - 1608
     - 1373
     - 1258
   * - log buffer, spec group
     - 464
     - 400
     - 446
     - 319
     - 316
   * - log buffer, fault entries
     - 1290
     - 731
     - 654
     - 528
     - 540
   * - all
     - 7562
     - 4741
     - 4325
     - 3625
     - 3458

In bench time, which ``python3 -m footer runs`` adds up, the wake buffer's eleven static corners took 589 s against 707 s, its eleven timing corners 502 s against 625 s, its two pattern corners 1205 s against 1240 s and its 30 samples 83 s against 87 s, and opened_diode_rail_hold 1189 s against 2510 s (the latter from the fresh-clone run at commit 543753d on cores 2 to 7). The log buffer's took 248 s against 280 s, 160 s against 203 s, 305 s against 357 s, and 434 s against 983 s.

This is still past the hour. The pattern bench is a quarter of all bench time, in 5187 time points at tt 27 C whose edges are breakpoints, and its cost is the bank's per iteration (about 35 ms, 1162 s for 32,268 iterations in this run, half of it loading the rc network and half KLU's refactoring in the hand runs above). Every corner of the static and timing benches, in the spec group and in the entries that run them again, pays about 8 s of load and 2.5 s for each analysis after the first. signoff runs a fault entry's corners one after another and two entries at once in the configuration's order, so opened_diode_rail_hold, ninth in that order, started after 12 minutes and ran alone for its last 13 minutes. Both configurations now list their entries longest first, which was not timed.

In the run at commit 5df45a5 the wake buffer's static corners took 520 s of bench time, its timing corners 410 s, its pattern corners 955 s and its samples 59 s, and the entries opened_diode_rail_hold 922 s, pulldown_at_access_width 517 s and the two quarter-width entries of eleven corners 375 s and 367 s. The log buffer's took 218 s, 126 s, 214 s and 39 s, and 356 s, 225 s, 122 s and 122 s. The project's CI ran commit 38a675a on its own two-core machine in 2537 s, against 4325 s for a01a9b0 (38a675a and the search's repair) here. If its machine keeps that ratio, commit 2b46181 would take about 2030 s there, still past the 1800 s that the two banks may take. There opened_diode_rail_hold took 771 s of bench time on the wake buffer, against 922 s at commit 5df45a5, and 355 s on the log buffer. The fresh clone of commit 8b96bcd, the four rooms without that last change, took 3625 s on cores 0 and 1, the same as 5df45a5.

What is left is mostly the cost of the bank itself in ngspice. A reset of the circuit before every analysis after the first takes about 2.8 s on the wake buffer and 0.6 s on the log buffer, since it deletes every transistor's internal nodes from a list that it walks from its head, which makes it quadratic in the node count (three operating points in one ngspice session without nodesets, by hand on the tt 27 C timing decks of the 38a675a build reduced by commit 5df45a5, both banks). The 512 nodesets add about 1.9 s to every operating point of the wake buffer, where one nodeset a cell, on either side, took 74 or 155 iterations against 14 (one operating point by hand on the tt 27 C timing deck of the fresh-clone ``.ci/run`` of 38a675a, with all, half and no nodesets). A transient step costs about 29 ms in the pattern bench (937 s for 32,346 iterations in the same-build comparison above), and ``rusage all`` on that timing deck's wake transient split a step into about 16 ms of load and 16 ms of KLU refactoring. Combining the write-trip decks into one would save their model loads, but where ngspice fails to converge at one cell's flip it solves the whole deck afresh, and the other cells can then land on either state (the same hazard that keeps the lone-cell bench at one deck a side).

On the reduced rc bank a corner of the static bench took 50 s and one of the timing bench 105 s on average, one bank load each, and a mismatch sample 3 s, in the two-core run below. Four changes brought a timing corner there from the 3 minutes of the first such run (``signoff sim signoff/wake_buffer.toml timing --corner ss_m40`` at commit 26ed7e4): spicelib now reads a raw file's traces in one pass (read one at a time, the 8,196 vectors of that run's raw files took 24 GB and minutes), the cell finder indexes the bank's wiring once rather than once a cell (17 to 25 s a load before, about 2 s after), the split runs start their word line at 0.1 ns with a window of 0.2 ns, and the sleep sweep takes four steps rather than ten (2, 5 and 10 steps gave the same sleep point to 1e-15 V in 11.6, 16.3 and 24.0 s, on the tt 27 C bank deck of the two-core run at commit aa2b891, cut after its sweep and run by hand with ngspice). ``python3 -m footer runs`` prints each bench's totals, and CI prints them after every run.

With the drain-cut diode's entry in CI on both banks, ``.ci/run`` on a fresh clone of commit e098f2a, with CI=true and an empty HOME, held to two cores by ``taskset -c 0,1`` (another ``.ci/run`` used cores 2 to 7 for most of the time), took 7562 s and ended green with SIGNOFF OPEN for both banks: 747 unit tests in 168 s, the wake buffer's spec group 1368 s (static corners 707 s of bench time, 30 samples 87 s, timing corners 625 s, the pattern bench's two corners 1240 s) and its ten fault entries 4014 s, and the log buffer's spec group 464 s and its ten fault entries 1290 s. This is past CI's 7200 s on a machine of two cores, and far past the hour that the project allows. The long pole is opened_diode_rail_hold, whose eleven corners signoff runs one after another on one core: 2510 s of bench time on the wake buffer and 983 s on the log buffer in the fresh-clone ``.ci/run`` of commit 543753d on cores 2 to 7, which took 4907 s (752 unit tests in 95 s, spec groups 793 s and 286 s, fault tables 2553 s and 983 s). Its cold corners' operating points reach their gmin check only after gmin stepping, source stepping and a transient operating point, 535 s at ss -40 C alone. Cutting that is the CI-time repair's.

With the log buffer beside it, ``.ci/run`` on a fresh clone of commit 7e9b1cb, with CI=true and an empty HOME, held to two cores by ``taskset -c 0,1`` (another ``.ci/run`` used two of the other cores), took 3370 s and ended green with SIGNOFF OPEN for both banks: 698 unit tests in 125 s, ``make`` about 100 s (each bank's Liberty at tt 27 C alone, 62 s and 17 s), the wake buffer's spec group 1167 s (static corners 532 s of bench time, 30 samples 74 s, timing corners 501 s, the pattern bench's two corners 1161 s) and its nine fault entries 1075 s, and the log buffer's spec group 393 s (static corners 191 s, 30 samples 46 s, timing corners 160 s, pattern corners 350 s) and its nine fault entries 417 s. Two changes made room for the log buffer. ``make`` builds each bank's Liberty at tt 27 C alone, where the eleven corners had taken 383 s of ``make`` for the wake buffer and 124 s for the log buffer (``.ci/run`` at commit 2c47551, stopped in the wake buffer's spec group), since no row or fault needs them and ``make views-check`` holds every corner of the committed files. The timing bench's largest step went from 10 ps to 25 ps (Timing bench, above). Running the two configurations and the unit tests side by side (commit 5a5b654) was slower: that run was stopped after 57 minutes, still in the wake buffer's fault entries, since five to six ngspice sessions on two cores slowed each other far beyond their share (the wake buffer's static corners took 3003 s of bench time against 532 s).

With the Liberty views and the timing bench's step at 10 ps, ``.ci/run`` on a fresh clone of commit bfd357e, with CI=true and an empty HOME, held to two cores by ``taskset -c 0,1`` with the other cores idle, took 2942 s and ended green with SIGNOFF OPEN: 602 unit tests in 79 s, the Liberty's eleven corners about 6 minutes within ``make``, signoff's spec group 1255 s (static corners 527 s of bench time, 30 samples 78 s, timing corners 610 s, the pattern bench's two corners 1224 s, 24 bank loads) and the nine fault entries 1217 s, of which the quarter-width entries of the bit-line split and the datasheet's wake took 645 s and 628 s; the specification's wake entry runs at ss -40 C alone.

With the pattern bench added, ``.ci/run`` on a fresh clone of commit e632c1c, with CI=true and an empty HOME, held to two cores by ``taskset -c 0,1`` (other runs used some of the other six cores), took 2934 s and ended green with SIGNOFF OPEN: 419 unit tests in 83 s, signoff's spec group 1343 s (static corners 445 s of bench time, 30 samples 74 s, timing corners 898 s, the pattern bench's two corners 1202 s, 24 bank loads) and the nine fault entries 1488 s. The timing bench then still took a largest step of 4 ps; at 10 ps (Timing bench, above) its corners take about a third less.

``.ci/run`` on a fresh clone of commit bc4da77, with CI=true and an empty HOME, held to two cores by ``taskset -c 0,1`` (another run used the other six cores for most of the time), took 2756 s and ended green with SIGNOFF OPEN: 373 unit tests in 97 s, signoff's spec group 938 s (the static bench's eleven corners 547 s of bench time, its 30 samples 89 s, the timing bench's eleven corners 1152 s, 22 bank loads) and the nine fault entries 1698 s, of which the two quarter-width entries that run the timing bench at every corner took about 19 minutes each, one on each core. An earlier two-core run, of commit 6a01459, was stopped in the diode-rail hold fault, which ran for 144 to 639 s a corner and now runs only with ``--release`` (Faults, above).

The capacitance-only bank's ``.ci/run`` on a fresh clone of commit f4ae0fe under ``taskset -c 0,1`` took 2607 s with seven fault entries. Earlier runs on the schematic bank: ``.ci/run`` on a fresh clone of commit 771f611 under ``taskset -c 0,1`` took 2516 s, and on a fresh clone of commit a855740 1680 s.
