Wake buffer
===========

The wake buffer is a 16x16 array of the project's 6T bitcell whose pull-down sources share one virtual-ground rail, vgnd. A footer at the foot of the array joins vgnd to vss. Its gated-ground nfet (nfet_01v8, 35 fingers of 1 um by 0.15 um) conducts while wake is high. In sleep wake is low, and a diode-connected nfet_01v8 (0.5 um by 0.15 um, gate and drain on vgnd) holds the rail at the voltage Vd where the footer carries the array's leakage. The sizes come from sizing/wake_buffer.json, which ``footer size`` wrote (doc/sizing.rst).

The schematic xschem/wake_buffer.sch and its symbol are written by xschem/generate.py from the sizing file, with the footer cell xschem/footer.sch beside them. ``make`` netlists them with xschem into build/netlist/ (LVS form) and build/netlist/sim/ (simulation form, with the kit's diffusion areas and perimeters). The bank has no layout yet.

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

The second simulations are tests. tests/test_bank_second_simulation.py runs the sleeping bank at ff 125 C from a grounded rail for 5 us and holds the rail's end value within 5% of the operating point's Vd, and compares the leakage ratio at tt 27 C with the sizing tool's hand calculation at the measured Vd (within 15%).
