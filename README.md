# ibsplitvt

ibsplitvt is a standard-cell library for the SkyWater SKY130 process. Its split-gate dual-Vt cells (SG1 and SG2, after Split-Gate Dual-Vt Static CMOS Circuits, section II) and pass-transistor cells are meant for the critical paths of a CRC-16-CCITT block, beside the kit's sky130_fd_sc_hd cells. Every cell is drawn by Python as a Magic .mag file on a double-height template that abuts the kit's cells and shares the kit's tap cells.

## Set-up

You need the sky130A kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, Magic, Netgen, KLayout, ngspice, OpenROAD, Yosys, Icarus Verilog and `signoff` on your PATH, and Python 3.11. On a fresh machine, two commands are all you run:

```
make          # installs the package, then builds and characterises every cell under build/
make test     # the test command: pytest, a rebuild and characterisation from source, the checks of the figures, both builds of the CRC-16 block, signoff run, the open items
```

Run both from the project's root. `make test` prints the time of each stage and ends with the list of open items in signoff/pending.

On 2 cores (`taskset -c 0,1`) `make` takes about 15 minutes and `make test` about 34 (`bash .ci/run` on a clean clone of commit 20f3b67, while a second run of it used the other six cores for its first 23 minutes), and on 6 cores about 23 minutes (the second run). Characterisation takes most of it, and the two builds of the CRC-16 block with the stage check about 10 minutes on 2 cores. Both use every core that they may run on. To use fewer, run them under `taskset`, or give `--jobs N` to `ibsplitvt char` and `ibsplitvt block`.

## Sign-off

`signoff` is the project's sign-off tool, and the project needs it. `signoff run signoff/ibsplitvt.toml` judges the whole library, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, and it is not a sign-off. The specification's limits are in signoff/ibsplitvt.limits.toml, a locked copy that `signoff run` compares with the specification by itself.

## Cells

| Cell | Function | Size (um) | Status |
|---|---|---|---|
| sg1_nand2_1 | Y = !(A & B), all-LVT half and all-HVT half, outputs joined | 1.84 x 5.44 | Routed in the block. Misses the area goal and the rising delay target. |
| sg2_nand2_1 | Y_F = Y_R = !(A & B), fast-fall half (Y_F) and fast-rise half (Y_R) | 2.30 x 5.44 | Routed in the block as an XOR island. Misses the area goal and its delay target. |
| ptl_xor2_1 | X = A ^ B, complementary LVT pass devices with HVT keepers and a split-Vt restoring inverter | 6.44 x 5.44 | Routed in the block. Misses the area goal and its delay, leakage, energy and pin capacitance targets. |
| tgmux2_1 | X = S ? A1 : A0, input inverters, two transmission gates with LVT nfets, and an output inverter with LVT nfets | 4.14 x 5.44 | Routed in the block. Meets its delay, leakage, energy and area targets at 5 fF and 50 ps. Misses its delay targets at the block point of 15 fF and 150 ps. |
| gdi_f1_1 | Y = !G & P, modified GDI F1 gate (nfet to VGND, LVT pfets to a buffered copy of P), an nfet gated by P's complement that restores the node's low, and two inverters to Y | 3.68 x 5.44 | Routed in the block, and switches there at transistor level behind its real drivers. Switches behind the weakest kit output that the flow may place. Meets its delay targets from G, and from P at the block point. Misses the delay target from P at 5 fF and 50 ps, the area goal and its energy and leakage targets. |

Every cell is drawn, signed off in DRC and LVS, and characterised at tt and ss. Each cell's datasheet gives the reason for every target it misses, and signoff/pending lists each miss with its figure.

The two Vt flavours map onto the kit's devices as below.

| Flavour | nfet | pfet |
|---|---|---|
| high-Vt (HVT) | sky130_fd_pr__nfet_01v8 | sky130_fd_pr__pfet_01v8_hvt |
| low-Vt (LVT) | sky130_fd_pr__nfet_01v8_lvt | sky130_fd_pr__pfet_01v8 |

Every device is at least 0.42 um wide, the least width at which nfet_01v8_lvt has a model. Each cell's datasheet in doc/cells/ gives its area, pin capacitance, delay, slew, energy and leakage beside its kit cell (sky130_fd_sc_hd__nand2_1, xor2_1 or mux2_1, and for gdi_f1_1 also and2b_1, the kit cell of its function), measured the same way at both corners. Input and output slews are 20% to 80% of the supply everywhere in the library, as in the kit's Liberty. Delays are compared at 5 fF with a 50 ps input slew and at the block point, 15 fF with a 150 ps input slew, both behind an ideal ramp as STA sees them and with each input behind a kit cell (the driven table), so that a heavier input is charged to its driver. The driven table has two drivers: the kit's inv_2, and the weakest rising output that the flow may place, sky130_fd_sc_hd__a2111oi_0's Y (about 45 kohm), which ibsplitvt/char/weakest.py picks from the kit's tt Liberty outside the platform's DONT_USE_CELLS. doc/design.rst, the library's design guide, explains the cells, their sizing and how to read a datasheet. doc/block.rst compares the CRC-16 block built with and without library cells. signoff/pending lists every open item with its reason.

## Timing models

The Liberty files in lib/tt/ and lib/ss/ hold one whole library for each cell and corner (for example `sg1_nand2_1__tt`), so that you can read every file of a corner at once. The corners are those of the specification: tt (tt models, 1.80 V, 25 C) and ss (ss models, 1.60 V, 100 C). Tables are 7 by 7, over input slews of 0.01 to 1.5 ns and loads of 0.5 fF to the output's max_capacitance, with 50% delay and 20% to 80% slew thresholds behind a straight ramp. Leakage is given for every input state at gmin = 1e-15.

Each table point is two ngspice runs on the extracted netlist, one for the rising and one for the falling input edge, and each starts from the operating point of the state before its edge, as Liberty assumes. A run takes steps of at most 1 ps. It stops once every output has passed its far slew threshold and three of its own slews more, and once the supply current has fallen under a thousandth of its peak, so that the energy takes in inner nodes that switch after the output. A node inside a stack of off nfets can go on charging through subthreshold current for nanoseconds, and that part of an edge's energy is left out. The models are the continuous part of the kit's combined library (libs.tech/combined/continuous/sky130.lib.spice), which gives the same figures as the whole library without its discrete devices.

An arc whose delay depends on the other inputs has one timing group for each sensitising state, with its `when` condition. tgmux2_1's arc from S, for example, is slower with A0 = 1 and A1 = 0 than the other way round, because the device that S switches directly then passes its weak level until S_N follows. STA that knows no state takes the slower group.

Every input pin drives gates only, so a table taken behind an ideal ramp holds behind a real driver. gdi_f1_1 buffers P in two inverters before it reaches the GDI pfets' sources. Its first layout fed P straight to them, with an nfet half-keeper on the GDI node, and behind the kit's inv_2 that keeper held P at 1.41 V at tt and 1.30 V at ss, so Y never rose. The drive bench (benches/gdi_drive.py) puts gdi_f1_1 behind two copies of sky130_fd_sc_hd__a2111oi_0, one on G and one on P, steps it through every input state by edges, and holds P and Y above 90% of VDD and the settled supply current under 1 nA at tt and ss.

The members of an SG2 pair (A_F with A_R) carry the same value and are characterised switching together. Each output of an SG2 cell has a rising and a falling arc from both members of every pair, so that STA waits for the later member when a real driver lets the pair drift apart. Drive both members from one net, or from the two outputs of an SG2 cell.

cells/CELL.v is the Verilog model of each cell. Its specify delays are the tt table entries nearest 50 ps and 5 fF. Add `USE_POWER_PINS` to see the supply ports.

## Using the cells in a block

The cells go into an OpenROAD-flow-scripts design on the sky130hd platform as extra views. block/crc16/config.mk and the config.mk that `ibsplitvt block` writes beside each build show the whole set-up:

| Variable | Value |
|---|---|
| ADDITIONAL_LEFS | lef/ibsplitvt_site.lef first, then lef/CELL.lef of each cell |
| ADDITIONAL_LIBS | lib/tt/CELL.lib of each cell |
| ADDITIONAL_GDS | build/gds/CELL.gds of each cell, from `ibsplitvt build --all` |
| ADDITIONAL_SITES | ibsplitvt_dbl, so that the floorplan has rows for the double-height cells |
| PRE_PDN_TCL, POST_PDN_TCL | ibsplitvt/block/pdn_before.tcl and pdn_after.tcl |
| CORNERS, TT_LIB_FILES, SS_LIB_FILES | tt ss, with the kit's and the library's Liberty of each corner, so that the flow repairs timing at ss as well as tt |
| BUFFER_PORTS_ARGS | -buffer_cell sky130_fd_sc_hd__buf_2, because buffer_ports otherwise picks the delay cell sky130_fd_sc_hd__clkdlybuf4s50_1 |

The two PDN hooks are needed. pdngen reads each row's orientation as the polarity of its rails, and a double-height row has VGND at both edges, so the hooks set those rows aside while pdngen lays the followpins. The second hook also ties the supply pins of dont_touch instances, which `global_connect` skips. Mark library instances dont_touch once they are in the netlist, because the flow's repair would otherwise size them back to kit cells. Every library pin is on li1, and each LEF carries the cell's mcon cuts so that the router keeps its own vias clear of them.

doc/block.rst gives the CRC-16 block built both ways, with the worst paths at tt and ss and their stages, the shortest period of each build, hold, area, every swap candidate and every undo.

`ibsplitvt block` routes the all-kit build first. Each candidate is then judged on that build's routed netlist and parasitics (6_final.spef) at tt and ss, with the library cell's own Liberty: a swap is kept only where the worst slack of the block gets no worse at either corner and the slack through the swapped instance improves at both. OpenSTA drops the parasitics of a pin that is disconnected and connected again, so a swap that renames or exchanges pins is judged on a copy of the SPEF with those pins moved to their old nodes. A library cell that no swap keeps is placed once as a coverage cell, where the slack through it stays 10% of the clock period above the all-kit build's worst ss slack, so that every library cell is routed. The kept swaps go into the synthesised netlist of the library build, each library input on the net with the same logic source. Once the library build is routed, each kept swap is timed on its own parasitics against its kit cell on the same wires, and a swap that is slower at either corner is undone and the build routed again, at most twice. Coverage cells are never undone, and a losing swap that is the last instance of its cell stays as a coverage cell where it kept the coverage margin, or else gives way to a spare coverage cell that the judge chose beside the kept swaps.

A gate-level check cannot see a cell that its driver cannot move, so the routed library build is also checked at transistor level (ibsplitvt/block/stagecheck.py and stagecheck.tcl). Each library instance is simulated in ngspice with the extracted netlist of every driver that its worst paths at tt and ss take, each driver's output net and the instance's output net lumped as their 6_final.spef capacitance plus the pin capacitances of their other loads, and ideal ramps at the drivers' inputs with OpenSTA's slews. A flip-flop driver is clocked with its reset or set held, and its deck reads the whole combined library, because the continuous sections leave out the special devices of the kit's flip-flops. Both edges of each arc run at tt and ss, with the side inputs in the slowest `when` state of the path. An output that does not reach within 10% of each rail stops `ibsplitvt block` with one line naming the instance and its driver. A stage delay more than 15% from OpenSTA's is a listed miss in the block report.

The swap step can only place a library cell where synthesis left a kit cell of the same function. Synthesis folds a 2:1 select into the logic around it, so the CRC-16 RTL keeps bit 10's half-word select in a module of its own (`crc16_mux2`, marked `keep_hierarchy`), which leaves one mux2 for tgmux2_1. A `keep` attribute on the select's wire is not enough, because ABC then builds the logic a second time beside the kept net and leaves the kept cells without a load. Do the same in your own RTL where a function has no instance after synthesis. The cells of such a module are named with the instance as a prefix (`select10/...`), which the Verilog netlist writes as an escaped identifier.

Bit 3 of the data, masked while half is asserted, is kept in the same way (`crc16_mask`, instance `mask3`) as a candidate for gdi_f1_1 off the critical path. The mask leaves the CRC unchanged, because the low byte is not used while half is asserted. A term on the registers' enable (valid without init) is not suitable, because it adds a gate to the path from init to every register, and that path became the worst one of the routed library build at ss. ABC maps it to a nor2b rather than an and2b, so the swap step tries both kit cells of !A & B. Their pins are named otherwise than gdi_f1_1's, and the swap step moves each net by name (A_N to G, B to P and X to Y from an and2b, A to G, B_N to P and Y to Y from a nor2b). G and P are not exchanged, because the function is not symmetric in them.

## Commands

| Command | Does |
|---|---|
| `ibsplitvt build CELL...` or `--all` | writes build/mag/CELL.mag, has Magic write build/gds/CELL.gds and build/lef/CELL.lef, then runs `signoff extract` for build/extracted/CELL.spice |
| `ibsplitvt build --layout CELL...` | the same without the extraction |
| `ibsplitvt char CELL... --corner tt --corner ss` or `--all` | characterises each cell on build/extracted/, two ngspice sessions for each cell and corner, spread over `--jobs N` cores (default: every core), and writes build/char/CORNER/CELL.json, build/lib/CORNER/CELL.lib, build/verilog/CELL.v and build/doc/cells/CELL.rst; the kit cells come from the reference data in doc/cells/reference/ |
| `ibsplitvt char --reference --corner tt --corner ss` | characterises the kit cells that the library is compared with (nand2_1, xor2_1, mux2_1 and and2b_1) into build/char/CORNER/, as reference data for `make views` to copy |
| `ibsplitvt check --all` | `signoff run signoff/ibsplitvt.toml --only drc,abutment,lvs,pex,lef,original`, with its output and exit status; with cell names it refuses unknown ones, and signoff still judges the whole library |
| `ibsplitvt block crc16` | builds the CRC-16 block with OpenROAD-flow-scripts on sky130hd under build/block/crc16/, all-kit first and then with the library cells that the judge kept, with up to two undo passes; runs the CRC testbench on the routed netlist of the library build and the transistor-level stage check of its library instances, and writes build/doc/block.rst |
| `make block-period` | `ibsplitvt block crc16 --shortest-period`: the shortest clock period at which each build closes at ss, by a bisection of four steps to 25 ps from 5.0 ns, written to build/doc/block_period.json and into build/doc/block.rst; it routes each build about eight times, so it stays out of CI |
| `python3 -m ibsplitvt.char.thresholds` | the threshold study of tgmux2_1: each device group turned to the other threshold on the schematic, with the slower edges from A0 and S and the worst leakage state at tt, in build/study/tgmux2_1_thresholds.csv; `ibsplitvt char` runs it for the datasheet |
| `make views` | copies build/lef/, build/lib/, build/verilog/, build/doc/cells/, build/doc/block.rst, build/doc/block_period.json and the kit cells' results in build/char/ into lef/, lib/, cells/, doc/cells/, doc/ and doc/cells/reference/, for committing |
| `make built` | the checks of the characterised figures against hand calculations and the kit's Liberty (tests/built/) |

Every command writes only under build/. After you change a generator, a schematic or the characteriser, run `ibsplitvt build --all`, `ibsplitvt char --all --corner tt --corner ss` and `make views`, and commit the views. Otherwise signoff's rebuilt check fails.

Run every command from the project's root, the folder that holds signoff/ibsplitvt.toml. Anywhere else, or with a build folder that can't be written, a command stops with one line and writes nothing. A usage error exits 2 and a failed run 1.

`ibsplitvt char` prints the points done and left of each running cell and corner at least once a minute. Ctrl-C stops it with one line and exit status 130, and keeps every cell and corner that had finished. The next run keeps those results, says so, and characterises the rest. A result counts as finished only if it was made from the same extracted netlist, models, corner, cell and characteriser code, so a cell whose layout changed is characterised again. A result file is written under a temporary name and renamed once it is complete.

The kit cells never change, so their results are reference data, committed in doc/cells/reference/. Each file gives on its first lines the command that wrote it, the kit, the commit and a digest of the characteriser's deck and measurement code (ibsplitvt/char/deck.py, measured.py, models.py and run.py), and a digest of the netlist, models and settings it was made from. `ibsplitvt char` stops with one line naming `ibsplitvt char --reference` if either differs from what the present tree would give. After you change one of those four files, run `ibsplitvt char --reference --corner tt --corner ss` and `make views`, and commit doc/cells/reference/ with the library's views.

## Layout

| Path | Holds |
|---|---|
| ibsplitvt/ | the package: cli.py (the commands), mag.py (the .mag writer), template.py (the double-height template), views.py (the layout views), lefcuts.py (the mcon cuts added to each LEF), cells/ (one module per family), magic/ (Magic batch scripts), char/ (the characteriser and the Liberty, Verilog and datasheet writers), block/ (the block flow, its swap step and report) |
| block/crc16/ | the CRC-16 RTL (rtl/), testbench (tb/), constraints (constraint.sdc) and flow configuration (config.mk) |
| cells/ | the hand-written CDL and the generated Verilog model of each cell |
| lef/, lib/ | committed LEF of each cell and of the site `ibsplitvt_dbl`, and Liberty of each cell in lib/tt/ and lib/ss/ |
| benches/ | ngspice decks that signoff runs as benches, their post-processing scripts (edge_order.sp, edge_order_post.py), and the command benches gdi_levels.py, which cuts every keeper of gdi_f1_1 from the extracted netlist and measures the degraded low, and gdi_drive.py, which drives gdi_f1_1 from the weakest kit output |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, with built/ (checks of the characterised figures), cases/ (small inputs for the unit tests), fixtures/ (reference data taken from the kit and a CRC catalogue) and faults/ (patches that signoff plants in a copy) |
| doc/ | the design guide (design.rst), the table of design findings (design_review.rst), the block report (block.rst), the datasheets (cells/) and the kit cells' reference data (cells/reference/) |
| scripts/ | helpers of `make test` that check for the tools and time each stage |
| .ci/ | run, the CI script that runs `make test` on a clean clone |
