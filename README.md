# angle-footer

angle-footer keeps the state of a duty-cycled sensor node through sleep. Two SRAM banks on sky130 (a 16x16 wake buffer and an 8x16 log buffer) are built from 6T cells whose pull-down sources share a virtual-ground rail. A gated-ground nfet ties the rail to ground while the node is awake. In sleep it is off and a diode-connected nfet beside it holds the rail at a small voltage Vd, which cuts the cells' leakage while they keep their data. The banks are sized by the project's own Python tool and drawn, extracted and simulated with open tools.

## Commands

| command | what it does |
|---|---|
| `make` | installs the Python package, then builds the schematic netlists, both banks' layouts, LEF views and reduced rc netlists, and their Verilog and Liberty views from source into build/ |
| `make test` | runs the unit tests and `signoff run` on every configuration, then holds the Liberty views to the benches (`make views-check`) and the sizing tool's Vd, wake time and leakage ratio to the extracted bank within 30% (`make agreement-check`) |

`.ci/run` installs every package it uses and calls `make test`. It prints the open items of signoff/pending and its own wall time.

Developers copy the specification's locked limits with `make lock`. CI never reads the lock's folder itself: `signoff run` compares the copies with it.

The sizing tool, the datasheet and the views have targets of their own, which CI does not run because they take minutes or rewrite committed files.

| command | what it does |
|---|---|
| `make sizing` | sizes both banks with `footer size` and rewrites sizing/wake_buffer.json and sizing/log_buffer.json |
| `make confirm` | runs both banks' schematics at every corner with `footer confirm` and prints the tool's predictions beside ngspice's figures |
| `make brute-force` | makes the wake buffer's footer choice again from ngspice runs of the whole bank (`footer brute`) |
| `make compare RUN=...` | runs the static and timing benches on the schematic bank with the corner headers of the last `make signoff` and writes doc/wake_buffer_compare.rst, the extracted figures beside the schematic ones |
| `make montecarlo JOBS=N` | runs 500 fixed-seed mismatch samples of the static bench at tt_27 on the reduced rc bank (`signoff sim --samples 500`) and writes their statistics and histogram to doc/wake_buffer_montecarlo.rst |
| `make views` | copies the views that `make` writes into the tree: the behavioural Verilog of both banks (`footer verilog`), the wake buffer's Liberty (`footer liberty`) and the rail's wiring rule sizing/wiring.json (`footer wiring`) |
| `make datasheet NAME=... RUN=...` | writes a bank's generated datasheet tables and plots into doc/ from one sign-off run's folder (`DATASHEET_RUN`, by default build/signoff/NAME; NAME is wake_buffer by default); RUN names the run's command and commit |

doc/sizing.rst describes the tool and its results.

## Benches

signoff runs the project's benches through the commands named in signoff/wake_buffer.toml, with the corner's models in `$SIGNOFF_HEADER` and the netlist under test in `$SIGNOFF_NETLIST`. Each bench prints its figures as `name = number`.

| bench | command | figures |
|---|---|---|
| cell | `python3 -m footer bench cell` | hold and read SNM and write trip of the lone bitcell |
| static | `python3 -m footer bench static --testbench build/netlist/sim/wake_buffer_tb.spice` | hold and read SNM, write trip, leakage ratio and drv of the bank, from one load of the bank in its xschem testbench |
| timing | `python3 -m footer bench timing --testbench build/netlist/sim/wake_buffer_tb.spice` | wake time, read errors after wake and bit-line split ratio of the bank, from one load of the bank |
| pattern | `python3 -m footer bench pattern --testbench build/netlist/sim/wake_buffer_pattern_tb.spice` | bits read wrong after the checkerboard and its inverse are each written, kept through 20 sleep and wake cycles and read back, on the testbench with a precharge pfet and a write driver on every bit line |
| area | `python3 -m footer bench area` | the footer strip's area as a share of the bank without it, from the bounding boxes in build/gds/wake_buffer.gds |

The bank is signed off on its rc extraction as `python3 -m footer reduce` leaves it (build/reduced/wake_buffer.spice, doc/wake_buffer.rst, Extraction), which `make layouts` remakes after `signoff extract`. The reduced netlist records the checksum of its GDS, and the bank benches, given it by `--reduced`, stop when the netlist under test is another or the GDS has changed since. `make drawn` remakes the layouts and LEF alone, for faults in the layout that LVS must catch, since signoff extract writes no netlist for a layout that fails LVS.

Each bank bench prints its phases after its figures, one line each (`footer: phase NAME: S s, I iterations, P points`, the iterations and time points for the analyses of the bank's own ngspice session) and their count. After `signoff run`, `python3 -m footer runs build/signoff/wake_buffer/spec/static` prints the static bench's bank loads and seconds and each phase added up over the corners (`--bench timing` and `--bench pattern` for the others), and `python3 -m footer runs --faults build/signoff/wake_buffer/faults` adds them up for each fault entry. CI prints both for both banks. The tests run the behavioural Verilog with iverilog and read it with yosys, so CI needs both on PATH. signoff/log_buffer.toml runs the same benches on the log buffer's testbenches (build/netlist/sim/log_buffer_tb.spice and log_buffer_pattern_tb.spice) and its reduced netlist, and `make test` signs off both configurations. doc/wake_buffer.rst and doc/log_buffer.rst are the two banks' datasheets.

## Sign-off

The project needs the command `signoff`, installed on the machine, for sign-off. It runs the kit's DRC and LVS, extracts the layouts and runs the project's benches on the extracted netlists at every corner of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the pending list, signoff/pending, and no release is cut while that list holds a row.

The crossings of the specification's ranges (slow transistors on the high supply, fast ones on the low supply, the skewed corners on the high supply, and the passive corners against the transistors) were run once outside CI with `signoff sim`. doc/crossings.rst gives every figure there, and `python3 -m footer crossings` writes its tables from the runs' folders. doc/release.rst gives what `signoff run --release` still reports open.

## Tools and packages

The machine provides ngspice, xschem, Magic, netgen, KLayout (and its Python module in `$PYTHON_EXE`) and the sky130A PDK under `$PDK_ROOT`. The Python package `footer` uses numpy, scipy, spicelib and matplotlib (for the datasheet's plots) from PyPI, and its tests use pytest, with pytest-xdist to run the test files on every core. spicelib starts every ngspice run and reads its raw files. The area bench reads the layout with KLayout's Python module, which the machine provides. Every package that the requirements name is served by the registries here, so none was replaced.

## Repository

| path | contents |
|---|---|
| footer/ | the command line (`python3 -m footer`), the sizing file's reader, the kit table (kits.py) and the package's errors |
| footer/spice/ | ngspice runs, the netlist reader, xschem netlisting, the rc reduction and the corners' model headers |
| footer/benches/ | the bench commands, the bank and cell models that they run, and the records of their runs |
| footer/sizing/ | the sizing tool: hand equations, device tables, the rail's wiring, confirmation and agreement |
| footer/views/ | the Liberty and Verilog views, the datasheet's summary and plots, and the models' leakage terms |
| sizing/ | sizing files read by the schematics, the layouts and the benches |
| xschem/ | schematics and symbols |
| layout/ | Magic device generation and klayout.db placement scripts |
| signoff/ | sign-off configurations, the copied limits files and the pending list |
| doc/ | design review, datasheets and reports |
| tests/ | unit tests, tests/cases for the project's own inputs, tests/fixtures for files from elsewhere, tests/faults for patches |

The four rooms of footer/ are floors in the order of the table, spice lowest. A module imports only from its own room, from the rooms below it and from the modules at the top of footer/, and `__main__` alone imports from every room. tests/test_floors.py fails on any import from a room above.

footer/kits.py holds what the code takes from a kit, and it holds sky130 alone: the device names and their model prefix, the model library and its process names, the nominal and corner supplies, gmin and abstol for leakage runs, the names that Magic's device generators give the devices, the kit's xschemrc, and the layer and sheet resistance of the cells' rail straps. A sizing file names its kit (`kit`) and supply in volts (`supply_v`), and a file without them is read as sky130 at 1.8 V. A kit that the table does not hold is refused.
