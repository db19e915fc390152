# Wisket

Wisket is a clock cell library for IHP SG13G2 and the Python tool that draws it. A cell starts as a transistor netlist written in Hdl21. The tool turns the netlist into a stick diagram and the stick diagram into layout with klayout.db, in rows that abut the kit's `sg13g2_stdcell` cells. Every dimension that it draws comes from the rule table `rules/sg13g2.toml`, and each entry names the rule of the kit's KLayout DRC deck that it was taken from.

## Cells

| cell | function | ports | sites | area (um2) | area target (um2) |
| --- | --- | --- | --- | --- | --- |
| CKINV_X6 | Y = !A | Y A VDD VSS | 8 | 14.515 | 19.958 |
| CKBUF_X8 | X = A | X A VDD VSS | 12 | 21.773 | 25.946 |
| SCEBUF_X16 | X = A, no short-circuit current in the output stage | X A VDD VSS | 33 | 59.875 | 72.576 |
| CRBUF_X16 | X = A, output charge recycled into the gate of the output PMOS | X A VDD VSS | 65 | 117.936 | 113.400 |

Areas are those of the placement boundary, as printed by `wisket.area` in a `make -j4 test` on a clean clone of commit fa036b8, on 2026-12-20 on a machine of 8 cores. The other figures of this page come from the same run unless they name another. The other cells of the specification are not drawn yet and are listed in `signoff/pending`.

SCEBUF_X16 drives its output PMOS and NMOS (17.92 um and 11.84 um, as an X16 buffer) from two chains of three stages. The chain of the PMOS gate starts with a weak long pull-down and the chain of the NMOS gate with a weak long pull-up, so that one output device always stops conducting before the other starts. It is the first library cell that the track router draws, at its predicted 33 sites with split gate columns in the output stage, and its layout step took 0.68 s in `make cells`. The crowbar testbench reads 0 fC of crowbar charge at all four of its points and a least dead time of 40.2 ps (typical) and 72.7 ps (slow), and 34.3 ps over 30 mismatch samples at each corner, against at least 10 ps. The energy testbench drives the clock spine of the specification through the kit's sg13g2_buf_2 at 40 MHz. Its energy per cycle is a result, not a pass mark:

| cell | typ_1p20V_25C (fJ) | slow_1p08V_125C (fJ) | far-end transition, typ / slow (ps) |
| --- | --- | --- | --- |
| SCEBUF_X16 | 753.8 | 608.0 | 111.0 / 167.4 |
| sg13g2_buf_16 | 725.6 | 585.6 | 110.9 / 167.3 |

These figures are from the library sign-off run. SCEBUF_X16 takes 3.9 % more than the kit's buffer at both corners. Design review of the architecture, finding 10, expected about 1 % more than CKBUF_X16, because the second chain switches more capacitance than the kit's output stage loses to crowbar current (0.92 fC a cycle on the spine in the crowbar testbench). CKBUF_X16 is not drawn yet, so that comparison and the saving row are not run. The testbenches are described in Testbenches.

CRBUF_X16, the charge-recycling buffer, has 47 devices, `hdl/CRBUF_X16.py`, and is described in CRBUF_X16. The layout tool draws it at 65 sites, 117.936 um2. All 65 are device columns and breaks, and the margin of the cell table is zero. Its area target of 62 sites (113.4 um2) is a stretch row that it misses. It passes drc, lvs, pex, lef, abutment and original in the library sign-off, and the fault `bridge_gate_cell`, which draws the bridge gate on an input of the enable NAND in the layout only, fails lvs. On its schematic, with the enable NAND of this layout, the overlap testbench reads no overlap of the bridge with PP, PN or N and a least bridge gap of 56.1 ps (typical) and 101.1 ps (slow) over 30 mismatch samples at each corner, and the crowbar testbench reads 0 fC in all three of its stages. With the NAND of the earlier sizing it took 783.6 fJ a cycle on the spine at the typical corner and 630.9 fJ at the slow corner, more than the kit's buffer, for the reasons given in Bridge window study. These figures name their runs in Design review, section States. Its Liberty, its benches on the extracted netlist and its place in the block come with the next issue, and `signoff/pending` holds those checks for it.

CRBUF_X16 is specified for an input A that stays high and low for at least 3 ns each after its edge, as in the overlap testbench. A shorter low phase fails, since the bridge can turn on while PN conducts and X can dip below 80 % of VDD at the least load. CRBUF_X16, section Normal operation, gives the sequence.

The schematic is benched with `signoff sim signoff/crbuf_schematic.toml overlap --schematic --samples 30` (about 80 s on 8 cores) and `crbuf_crowbar` in the same way. `.venv/bin/python -m benches.overlap --least-load` finds its least load, and `.venv/bin/python -m benches.bridge_window --jobs 6` runs the window study (484 ngspice runs, about 230 s on 6 workers). None of these runs in `make test`.

CKINV_X6, CKBUF_X8 and SCEBUF_X16 have Liberty at the typical and slow corners and a Verilog model. Their tables have 8 input transitions, the kit's seven and 0.0424 ns, and 9 loads in geometric steps of 2.3 up to the kit's largest load times the drive. The interpolation check reads them within 2.49 % of ngspice in delay and 2.67 % in transition at the midpoints of their load steps, and within 4.12 % in delay and 3.14 % in transition at the midpoints of their input-transition steps. Characterisation, section Interpolation check, gives its points, its limits and its run. The balance testbench reads these differences of rise and fall delay at an input transition of 100 ps and a load of n times 10 fF, against a limit of 12 ps, as `signoff run` wrote them to `build/signoff/wisket/spec/values.csv`:

| cell | load (fF) | typ_1p20V_25C (ps) | slow_1p08V_125C (ps) |
| --- | --- | --- | --- |
| CKINV_X6 | 60 | 5.2 | 6.4 |
| CKBUF_X8 | 80 | 6.5 | 9.9 |

## Tools

The project needs these on the machine:

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off: DRC, LVS, extraction, LEF, abutment, models and benches |
| IHP SG13G2 0.3.0 in `$PDK_ROOT/ihp-sg13g2` | rules, models, kit cells |
| KLayout, Magic, Netgen | run by `signoff` |
| ngspice | run by `wisket.char`, `wisket.interpolation` and by `signoff` |
| OpenSTA (`sta`) | reads the typical Liberty in a test of the interpolation check |
| Python 3.11 | both virtual environments |
| OpenROAD flow scripts in `$FLOW_HOME`, with its `ihp-sg13g2` platform, OpenROAD and Yosys | the demonstrator block |

Only a run of `signoff run signoff/wisket.toml` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on the pending list `signoff/pending`, which CI prints.

Hdl21 7.0.0 and ihp-hdl21 7.0.0 run in their own virtual environment, `.venv-hdl21`, which only exports CDL. The tool runs in `.venv`, with klayout, numpy, scipy and pytest. The router takes its shortest paths from scipy.

## Commands

On a fresh machine with `PDK_ROOT` set:

| command | what it does |
| --- | --- |
| `make` | installs both virtual environments and builds CDL, stick diagrams, GDS, LEF, extracted netlists, Liberty and Verilog of every cell under `build/`, then the demonstrator block |
| `make block` | places and routes the demonstrator block and checks its clock chain and supplies |
| `make cases` | draws the topology cases of `tests/fixtures/` and `tests/cases/topology/` into `build/cases/`, and the library cells into `build/cases/library/`, in one process held to one CPU, and prints their predicted and drawn widths, areas, step times and lists of misses |
| `make interpolation` | runs ngspice at the midpoints of the load steps and of the input-transition steps and checks the Liberty tables there, as Characterisation, section Interpolation check, describes |
| `make test` | builds what is missing, runs the interpolation check, pytest, `signoff run signoff/wisket.toml` and `signoff run signoff/cases.toml --only drc,lvs,lef`, then prints the boundary areas |
| `make views` | copies the built CDL, LEF, Liberty and Verilog to `views/`, where they are committed |

`make JOBS=N` sets the number of ngspice runs at a time and the cores of the block flow, which is the number of cores by default. `make -jN` runs independent steps side by side. The flow's own make always runs one step at a time, because its steps are not safe in parallel, and does not take the jobs of the parent.

In the `.ci/run` on a clean clone of commit 1fd3270, with an empty HOME, `make cells` took 80 s, most of which installs the two virtual environments. `make models` took 32 s, `make block` 50 s, the interpolation check 6 s, pytest 314 s with the topology cases that it draws first, the library's sign-off run 116 s with its five faults and the cases' sign-off run 6 s. `make test` took 604 s and the whole `.ci/run` 10 min 7 s. The topology cases take most of the pytest step, 217 s on one CPU. `.ci/run` installs the Debian packages it uses, checks the tools, runs `make test` and prints the pending list.

## Flow

| step | input | output | program |
| --- | --- | --- | --- |
| netlist | `hdl/CELL.py` | `build/cdl/CELL.cdl` | `hdl/export.py` in `.venv-hdl21` |
| stick | CDL | `build/stick/CELL.json`, `build/stick/CELL.svg` | `wisket.stick` |
| layout | stick diagram, rule table | `build/gds/CELL.gds` | `wisket.draw` |
| abstract | GDS | `build/lef/CELL.lef` | `wisket.lef` |
| extraction | GDS, CDL | `build/extracted/CELL.spice` | `signoff extract` |
| characterisation | extracted netlist, kit models | `build/char/CORNER/CELL.json` | `wisket.char` with ngspice |
| Liberty | characterisation results, GDS | `build/lib/wisket_CORNER.lib` | `wisket.liberty` |
| model | typical Liberty | `build/verilog/CELL.v` | `wisket.verilog` |
| interpolation check | extracted netlist, Liberty, kit models | `build/interpolation/errors.json` | `wisket.interpolation` with ngspice |
| kit cells for the testbenches | the kit's sg13g2_buf_2 and sg13g2_buf_16 | `build/extracted/sg13g2_buf_2.spice`, `build/extracted/sg13g2_buf_16.spice` | `signoff extract`, in `make models` |
| block | `block/`, LEF, GDS, Liberty | `build/block/6_final.odb`, `build/block/6_final.gds` | OpenROAD flow scripts, then `wisket.block` |
| topology cases | `tests/fixtures/*.cdl`, `tests/cases/topology/*.cdl` | `build/cases/` | `wisket.cases`, which runs the stick, layout and abstract steps |
| sign-off | all of the above | `build/signoff/wisket/report.json` | `signoff run signoff/wisket.toml` |

The documents under `doc/` are reStructuredText. The row template, the pin tracks and the tap policy are described in Row template. The characteriser, the Liberty and Verilog views and the balance testbench are described in Characterisation. The crowbar and energy testbenches are described in Testbenches. The demonstrator block, its flow settings and its connection check are described in Demonstrator block. The findings of the design review and their state are in Design review.

## Demonstrator block

The block in `block/` clocks a register of 64 kit `sg13g2_dfrbp_1` flip-flops through CKBUF_X8, two CKINV_X6 and SCEBUF_X16 in series, placed and routed by OpenROAD flow scripts on the kit's platform with its own tracks. `signoff` judges it in its routed check, which passes. These figures are from the flow's final report:

| figure | value |
| --- | --- |
| die | 160 um by 160 um |
| core area | 14,005 um2 |
| cells, not counting fill | 158 |
| cell area | 4,596 um2 |
| utilisation | 32.8 % |
| clock skew at the register | 44 ps |
| worst setup slack at 10 ns | 7.27 ns |
| `make block` | 73 s |

On a clean clone of commit 85c065f, the same flow alone, held to two cores with `taskset` and `make block JOBS=2` on the same machine and day, took 109 s, against the 6 minutes that Wisket architecture allows the block in its section Budgets. The design, the flow settings that keep the cells and the connection check are described in Demonstrator block.

## Topology cases

Seven small netlists in `tests/fixtures/` hold the topologies that the central cells need: series stacks (NAND2_X1, NAND3_X1, AOI21_X1), a three-stage tapered chain (BUF3), an X16 output stage whose PMOS and NMOS have separate gate nets (SPLIT), a PMOS with neither channel net on a supply (BRIDGE), and an NMOS of 0.3 um by 0.5 um (WEAK). They were copied unchanged from the topology cases given to the project with Wisket architecture. The other sixteen, in `tests/cases/topology/`, were written here.

Seven of these are the shaper stages at the head of every chain of SCEBUF_X16 and CRBUF_X16. SHAPER_WEAK_N has a PMOS of 2.24 um beside a weak NMOS of 0.3 um by 0.5 um, and SHAPER_WEAK_P is its mirror with a weak PMOS. SHAPER_NARROW_N and SHAPER_NARROW_P have weak devices of 0.15 um by 1.5 um and 0.2 um by 1 um. SHAPER_CHAIN is SHAPER_WEAK_N followed by an X4 inverter. NARROW_BUF is an inverter of 0.15 um devices followed by an X4 inverter, and MINIMUM_CHAIN two such inverters followed by an X2 inverter.

Seven are the dense cells of the track router. TGMUX2 is a transmission-gate multiplexer with its select inverter, whose P and N pass devices cross their gates. XOR2 is a static XOR2 with its input inverters and series stacks of two fingers. CLKINV is a clocked inverter of the kind that a CMOS latch uses. FA_X1 is a mirror full adder of 28 devices. SCHMITT_X1 is a Schmitt trigger whose feedback devices take VDD into the NMOS strip and VSS into the PMOS strip. CRBUF_CORE_X4 is the output core of CRBUF_X16 at X4: P, N, PP, PN, NP and NN, a bridge PMOS between X and node A, and an enable NAND of four inputs (the PP gate, the inverted PN gate, the NN gate and X through a buffer of two minimum inverters). CHAINS_CORE_X16 has 41 devices: two shaper stages, four chains of two inverters, a split output stage of 14.4 um and 9.44 um, the devices of that core and its enable NAND.

Two more are as dense as CRBUF_X16 itself. CRBUF_CHAINS_X16 is CRBUF_X16 without its enable NAND and X sense, with the bridge gate as an input, 35 devices in all. CRBUF_CONTROL_X8 is the whole control of CRBUF_X16 beside an X8 output stage (P 7.2 um and N 4.72 um), 47 devices in all.

The cases are test inputs, not library cells, and get no Liberty, no views and no place in the block. `signoff/cases.toml` lists the cases that pass, and `make test` signs them off with `--only drc,lvs,lef`, which ends in SIGNOFF PARTIAL. A case that fails stays in its folder, and `wisket.cases` prints it on a list of misses with its reason, which does not fail CI. It also prints every case drawn at another width than its stick diagram predicts.

All twenty-three pass drc, lvs and lef. Fifteen are drawn at the width that their stick diagrams predict, and eight are drawn wider. The stick step counts the nets that pass each column against the tracks that cross it, but not the room that the gate contacts and vias of a dense stage take beside its columns, so the layout step adds room where the routing fails. The eight stand as listed misses in the width test of `tests/test_layout.py`. Against the widths before the placement search, CHAINS_CORE_X16 is drawn at 53 sites in place of 78, CRBUF_CORE_X4 at 22 in place of 26, FA_X1 at 24 in place of 25 and XOR2 at 18 in place of 28, and TGMUX2 at 8 in place of 7. The others are as wide as before. These figures are from `make cases` in the `.ci/run` on a clean clone of commit 1fd3270, on 2026-12-20 on a machine of 8 cores, with the runner held to one CPU. The kit's cell is the nearest one in `sg13g2_stdcell`, with its Liberty area, for information.

| case | sites predicted | sites | area (um2) | kit cell | kit area (um2) | stick (s) | draw (s) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| AOI21_X1 | 5 | 5 | 9.072 | sg13g2_a21oi_1 | 9.072 | 0.01 | 0.10 |
| BRIDGE | 9 | 9 | 16.330 | | | 1.33 | 0.20 |
| BUF3 | 24 | 24 | 43.546 | | | 2.75 | 0.92 |
| NAND2_X1 | 4 | 4 | 7.258 | sg13g2_nand2_1 | 7.258 | 0.01 | 0.08 |
| NAND3_X1 | 5 | 5 | 9.072 | sg13g2_nand3_1 | 9.072 | 0.00 | 1.11 |
| SPLIT | 22 | 22 | 39.917 | | | 2.52 | 0.29 |
| WEAK | 4 | 4 | 7.258 | | | 0.00 | 0.04 |
| CHAINS_CORE_X16 | 51 | 53 | 96.163 | | | 5.68 | 15.37 |
| CLKINV | 7 | 8 | 14.515 | | | 0.00 | 1.07 |
| CRBUF_CHAINS_X16 | 56 | 56 | 101.606 | | | 5.33 | 4.70 |
| CRBUF_CONTROL_X8 | 55 | 61 | 110.678 | | | 5.71 | 90.23 |
| CRBUF_CORE_X4 | 21 | 22 | 39.917 | | | 2.88 | 6.15 |
| FA_X1 | 21 | 24 | 43.546 | | | 2.77 | 11.64 |
| MINIMUM_CHAIN | 6 | 6 | 10.886 | | | 1.36 | 0.34 |
| NARROW_BUF | 7 | 7 | 12.701 | | | 1.31 | 0.46 |
| SCHMITT_X1 | 6 | 8 | 14.515 | | | 0.00 | 1.91 |
| SHAPER_CHAIN | 9 | 9 | 16.330 | | | 1.15 | 0.09 |
| SHAPER_NARROW_N | 7 | 7 | 12.701 | | | 0.00 | 0.05 |
| SHAPER_NARROW_P | 6 | 6 | 10.886 | | | 0.00 | 0.05 |
| SHAPER_WEAK_N | 5 | 5 | 9.072 | | | 0.00 | 0.05 |
| SHAPER_WEAK_P | 5 | 5 | 9.072 | | | 0.00 | 0.04 |
| TGMUX2 | 6 | 8 | 14.515 | | | 1.00 | 4.38 |
| XOR2 | 16 | 18 | 32.659 | | | 2.30 | 7.85 |

In the same run the stick, layout and abstract steps of the twenty-three cases and the four library cells took 216.6 s in all. CRBUF_X16 took 26.7 s, 7.0 s of them in the placement search and 19.7 s in the layout step, and is drawn at its predicted 65 sites. The placement search takes up to 7 s on the cells of most stages. CRBUF_CONTROL_X8 takes longest, 90.2 s in the layout step, because the routing closes only after the layout step has widened the cell by six sites, one attempt at a time. Before the track router, a probe recorded in the issue "Layout tool at the size of the study cells: routing on tracks with negotiated congestion, and draw time", section What was measured, drew SPLIT in 23 to 45 s and stopped the output core of a charge-recycling buffer at X4 unfinished after 738 s. The folding, the placement search, the routing demand and the router are described in Row template, section Layout in the cell.

## Layout of the repository

| path | contents |
| --- | --- |
| `hdl/` | Hdl21 cell sources and the CDL export |
| `hdl/library.toml` | function and drive of each cell, and its least load where it has one, for the Liberty and Verilog views, and the enable nets, labels and margin that the stick step reads |
| `wisket/` | rule table loader, stick model, layout and its track router, LEF writer, topology case runner, boundary area report, characteriser and its interpolation check, Liberty and Verilog writers, block connection check, clock spine, device probe and conduction intervals |
| `rules/sg13g2.toml` | the rule table |
| `benches/` | SPICE testbenches and testbench scripts that `signoff` runs, and the bridge window study |
| `block/` | demonstrator design, constraints, flow configuration and flow hooks |
| `views/` | committed CDL, LEF, Liberty and Verilog, each generated, with its generator named in its first line |
| `signoff/` | sign-off configuration, locked limits and the pending list, and `crbuf_schematic.toml`, which adds CRBUF_X16 without a layout for `signoff sim` on its schematic |
| `doc/` | row template, characterisation, testbenches, demonstrator block, design review, CRBUF_X16 and the bridge window study |
| `tests/` | pytest, with `tests/cases/` for inputs written here (the topology cases written here in `tests/cases/topology/`), `tests/fixtures/` for the topology cases copied from elsewhere and `tests/faults/` for planted faults |

Tests run with `.venv/bin/python -m pytest` from the repository root, or as part of `make test`.
