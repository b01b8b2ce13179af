# lullgate-decks

lullgate-decks is a library of self-timed cells for IHP SG13G2: Null Convention Logic threshold gates, a reset-to-NULL register gate, a sleep-gated gate and synchronisers. Every cell is drawn by a klayout.db script from one rule table and fits the rows of sg13g2_stdcell. Four QA decks add the checks that the kit's own DRC and LVS do not make, and the `signoff` command judges the result.

## What you need

You need the EDA tools of this machine on your PATH (KLayout 0.30.12 with its Python module, ngspice, Magic, netgen, Icarus Verilog, Yosys and OpenROAD), Python 3.11 or later as `python3` with its `venv` module, and the IHP SG13G2 PDK in `$PDK_ROOT/ihp-sg13g2`. The routed block also needs OpenROAD-flow-scripts, and `FLOW_HOME` must name its flow folder (the one that holds its `Makefile`). The Python packages are pinned in `requirements.txt`, and `make` installs them for you.

The `signoff` command is required. It judges what the project has built and builds nothing itself. Its last line is the verdict, and only `SIGNOFF PASS` means that the library is signed off. `SIGNOFF OPEN` means that every check that failed has a row in `signoff/pending`, which `make test` prints at the end.

## Building and testing

Run both commands from the root of the clone. They are the whole set-up. On a fresh clone, `make` first creates the venv `.venv` in the clone with `python3`, installs the packages of `requirements.txt` into it and installs the project's own package with `pip install --no-deps -e .`, and every later step runs `.venv/bin/python`. The venv is installed again only when `requirements.txt` or `pyproject.toml` changes, so a second `make` installs nothing. `make test` makes the venv too when it is missing. If you give a Python of your own on the command line (`make PYTHON=python3`), no venv is made and that Python must have the packages.

| Command | What it does |
|---|---|
| `make` | Makes the venv if needed, checks the rule table, draws the cells, writes their LEF, extracts them with `signoff extract` and characterises them into Liberty at tt, ss and ff. |
| `make test` | Makes the venv if needed, builds, then runs the unit tests, the model check, the static path check, the synchronisers' constraint bench, the routed block with its testbench and timing, the decks and `signoff run signoff/lullgate.toml`, then the abutment report, and prints the pending list. It fails when signoff fails. Each run starts a new table of stage times in `build/stage-times.txt`. |

A whole `signoff run` takes minutes. CI runs `.ci/run`, which installs what the project needs, calls `make test` and prints the wall time and core-seconds of each stage. The run of commit ad2e2fb on eight idle cores took 3,357 s of wall time and 22,261 core-seconds, of which the characterisation at three corners beside the unit tests took 1,735 s and 13,527 core-seconds and `signoff run` 1,180 s and 7,693 core-seconds. That run failed only in signoff's routed check, on the supplies of the sequencer's delay cell, which the next commit mended. The ff corner and TH23S_1 took CI from 2,203 s to that figure, so it now has about 240 s to spare under its 3,600 s limit.

The ff corner adds about 5,860 core-seconds to CI, measured stage by stage on four cores shared with other jobs and not in a whole CI run:

| Work at ff | Core-seconds |
|---|---|
| Characterisation of the nine cells (`python3 -m lullgate.char --corner ff`) | 2,690 |
| Constraint bench of the synchronisers | 75 |
| signoff's logic, liberty and arcs checks (`--only logic,liberty,arcs` with three corners, less the same run with two) | 523 |
| Upset bench, which signoff calls once more | 2,572 |
| OpenSTA on the routed block | under 1 |

The kit abutment run adds 71 to 87 core-seconds to the decks stage.

Other targets, each of which you can run alone once its inputs exist:

| Command | What it does |
|---|---|
| `make help` | Lists the targets of this guide with one line each |
| `make venv` | Makes `.venv` alone, as `make` does first |
| `make views` | Copies the built LEF and Liberty over the committed ones, writes the `specify` blocks of the Verilog models, the cell pictures and the datasheet |
| `make pictures` | Draws each cell's built GDS into a PNG under `doc/cells/` with the kit's layer colours, for the datasheet |
| `make measure` | Measures the kit again into the generated sections of the rule table |
| `make modelcheck` | Checks every gate's Verilog model against its threshold definition, from both held states |
| `make staticpath` | Settles every gate's schematic as switches in each legal state reached from both held states, and fails on any path from VDD to VSS |
| `make constraints` | Judges the synchronisers' setup, hold, recovery and removal at the first stage, at one point of each table and at the points listed in `signoff/constraint-points` |
| `make wake` | Judges the wake gap of TH23S_1 in each Liberty file: 5 % past it the gate must wake to NULL, and 30 % short of it Z must rise |
| `make compare` | Compares the synchronisers with chains of sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 of the same depth in one bench, then runs `make compare-gates` |
| `make compare-gates` | Compares TH34W2_1, TH33_1, TH22R_1 and TH23S_1 with TH23_1 and sg13g2_dfrbp_1 at tt and ss, and writes `doc/reports/compare-gates.txt` for the datasheet |
| `make celement` | Compares TH22_1 with a C-element of sg13g2_o21ai_1, sg13g2_a21oi_1 and two sg13g2_inv_1 at tt and ss on extracted netlists, and writes `doc/reports/celement-TH22_1.txt` for the datasheet |
| `make study` | Strikes every internal and state-holding net of every cell and of sg13g2_dfrbp_1 from every stable state at tt and ss, and writes `doc/reports/upset.txt` (hours on eight cores, outside CI) |
| `make kit-report` | Runs the template deck and the LVS-side QA on all 84 kit cells, and the kit abutment run, into `doc/reports/` |

## Corners

Every cell is characterised at three corners, each into its own Liberty file. The corners are listed once, as `LIBERTY_CORNERS` in the `Makefile`, and the Liberty targets, the constraint bench, the `specify` blocks, the datasheet and the timing of the routed block all take them from there. `signoff/lullgate.toml` repeats them as its `[[corner]]` entries, because signoff reads nothing but its own configuration, and a unit test holds the two equal. A new cell therefore gets every corner without more work.

| Corner | Models | VDD (V) | Temperature (°C) | Liberty | Kit Liberty for comparison |
|---|---|---|---|---|---|
| tt | mos_tt | 1.20 | 25 | `lib/lullgate_tt_1p20V_25C.lib` | `sg13g2_stdcell_typ_1p20V_25C.lib` |
| ss | mos_ss | 1.08 | 125 | `lib/lullgate_ss_1p08V_125C.lib` | `sg13g2_stdcell_slow_1p08V_125C.lib` |
| ff | mos_ff | 1.32 | -40 | `lib/lullgate_ff_1p32V_m40C.lib` | `sg13g2_stdcell_fast_1p32V_m40C.lib` |

signoff's logic, liberty and arcs checks run at each corner, and so do the synchronisers' constraint bench, the wake check of TH23S_1 and the timing of the routed block. The upset bench runs at tt and ss, the corners that the specification sets for it. Hold times are shortest at ff, so the block's hold slack is worst there. The contention bench and the `wake_null` rows run their own five process corners (tt, ss, ff, fs and sf) once.

At ff the re-sized TH22_1 gives a negative delay from A or B to Z rising at the slowest input slew (2.507 ns) and the lightest load: Z passes half of VDD 32 ps before the input does, because its input stage switches well below half of VDD. Liberty allows a negative delay, so the characteriser keeps it, and refuses only a delay that would come before the input's ramp begins (half a ramp ahead of its midpoint), which no circuit can give. It refused every delay of zero or less before this corner was added.

## Outputs

Everything generated goes under `build/`, which is never committed. The LEF files are also committed in `lef/`, and signoff compares each committed copy with the one just built.

| Output | Location |
|---|---|
| Cell layout | `build/gds/NAME.gds` |
| LEF abstract | `build/lef/NAME.lef`, committed copy in `lef/NAME.lef` |
| Internal nets and critical node pairs of a cell | `build/cells/NAME.nodes.yaml` |
| Sign-off report | `build/signoff/lullgate/report.json` |
| Liberty at tt, ss and ff | `build/lib/`, committed copies in `lib/` |
| Datasheet of every cell against the kit's own | `doc/datasheet.md`, written by `make views` from the committed Liberty |
| Picture of a cell for the datasheet | `doc/cells/NAME.png`, written by `make pictures` from `build/gds/NAME.gds` |

## Folder layout

| Folder | Contents | Written by |
|---|---|---|
| `rules/` | The rule table `sg13g2_ncl.yaml` | The measure script for the generated sections, designers for the rest |
| `lullgate/` | The Python package: table loader, kit measurement, layout primitives, LEF writer, decks, characteriser and upset study | Designers |
| `cells/NAME/` | Generator script, hand-written schematic and Verilog model of one cell | Designers |
| `lef/`, `lib/` | Committed LEF and Liberty, each with a header that names its generator | The build, then committed |
| `block/ncl_fa_stage/` | Sources and testbench of the routed NCL block | Designers |
| `signoff/` | `lullgate.toml`, the pending list and the points of the constraint tables that `make constraints` judges besides one of each table | Designers |
| `tests/` | Unit tests, with inputs written by the project in `tests/cases`, files from elsewhere in `tests/fixtures` and planted faults in `tests/faults` | Designers |
| `doc/` | User guide, design review table and short committed reports | Designers |
| `build/` | Every generated file | The build |
| `.venv/` | The venv with the pinned Python packages and the project's own package | `make` or `make venv` |

## Cells

The figures below are read from `build/signoff/lullgate/report.json` (`CELL.area_um2` and `CELL.wiring_fF`) after `signoff run signoff/lullgate.toml` with signoff 1.6c. The areas of TH23_1, TH34W2_1 and TH22R_1 come from the CI run of commit 74fdbfe, those of SYNC2R_1 and RSTSYNC_1 from the run on commit fa4ad8b, those of SYNC3R_1 from `signoff run signoff/lullgate.toml --only drc,lvs,pex,original,lef` on commit dedf118, which drew it, those of TH22_2 and TH33_1 from the run on commit c4a3022, which added them to the configuration, and those of TH22_1 from `signoff run signoff/lullgate.toml --only drc,lvs,pex,lef,original,abutment` on the tree of commit 49e8edb, which set its last device sizes after commit 0dcada7 gave it a second stack in each network. Those of TH23S_1 come from `signoff run --only drc,lvs,pex` on a configuration that held TH23S_1 alone, with the layout of commit d93bd34, which added its wake precharge. The wiring capacitance of TH23_1, TH34W2_1 and TH22R_1 comes from `signoff run signoff/lullgate.toml --only drawn` on commit 297cc65, which moved some of their pins and wires when it derived their last layout numbers from the rule table. The other figures come from the same runs as the areas, and no other layout has changed since its figures were taken. The wiring capacitance is the figure of the pex check, the capacitance that the extraction adds to the netlist of the cell.

| Cell | Function | Size (um) | Area (um2) | Wiring capacitance (fF) | Devices |
|---|---|---|---|---|---|
| TH23_1 | Z rises when at least two of A, B and C are 1, falls when all three are 0, and holds otherwise | 5.76 by 3.78 (12 sites) | 21.773 | 4.022 | 13 |
| TH34W2_1 | Z rises when 2A + B + C + D >= 3, falls when all four are 0, and holds otherwise | 7.20 by 3.78 (15 sites) | 27.216 | 5.456 | 15 |
| TH22R_1 | Z rises when A and B are 1 and RESET_B is 1, falls when A and B are 0 or RESET_B is 0, and holds otherwise | 5.76 by 3.78 (12 sites) | 21.773 | 3.464 | 10 |
| TH22_1 | Z rises when A and B are 1, falls when both are 0, and holds otherwise (C-element) | 4.80 by 3.78 (10 sites) | 18.144 | 3.990 | 12 |
| TH22_2 | As TH22_1, with an output inverter of two fingers | 4.32 by 3.78 (9 sites) | 16.330 | 3.045 | 10 |
| TH33_1 | Z rises when A, B and C are 1, falls when all three are 0, and holds otherwise | 4.80 by 3.78 (10 sites) | 18.144 | 3.164 | 10 |
| TH23S_1 | Z rises when at least two of A, B and C are 1 while SLEEP1 and SLEEP2 are 0, falls only while SLEEP2 is 1, and holds otherwise | 9.12 by 3.78 (19 sites) | 34.474 | 8.281 | 19 |
| SYNC2R_1 | Q takes D two rising CLK edges later; RESET_B low clears Q at once | 23.52 by 3.78 (49 sites) | 88.906 | 29.925 | 50 |
| SYNC3R_1 | Q takes D three rising CLK edges later; RESET_B low clears Q at once | 32.16 by 3.78 (67 sites) | 121.565 | 43.578 | 70 |
| RSTSYNC_1 | RESET_B_SYNC falls with RESET_B and rises two rising CLK edges after RESET_B rises | 23.52 by 3.78 (49 sites) | 88.906 | 29.866 | 50 |

The gates are semi-static. An NMOS set network pulls the state node ZB low when the threshold is met, a PMOS reset network pulls it high when every input is 0, an output inverter drives Z, and a keeper of a long-channel NMOS and PMOS driven by Z holds ZB in between. Set and reset devices are 0.74/0.13 um (NMOS) and 1.12/0.13 um (PMOS), as in the kit's own cells, except in TH22_1, whose set, reset and output devices are 0.75/0.13 um and 1.24/0.13 um, the widest that its rows hold. Ports are ordered as the kit orders its own cells, output first.

| Cell | Set network | Reset network | Keeper (W/L, um) | PMOS keeper ratio | NMOS keeper ratio |
|---|---|---|---|---|---|
| TH23_1 | three stacks of two (AB, BC, CA), so every input drives two NMOS | A, B, C in series | 0.30/1.00 | 0.105 | 0.104 |
| TH34W2_1 | B, C, D in series, and A in series with B, C and D in parallel | A, B, C, D in series | 0.30/1.50 | 0.105 | 0.093 |
| TH22R_1 | RESET_B, B, A in series | A and B in series, and RESET_B in parallel | 0.30/1.50 | 0.105 | 0.046 |
| TH22_1 | two stacks in parallel, A, B in series and B, A in series | the same in PMOS | 0.27/0.80 | 0.117 | 0.071 |
| TH22_2 | A, B in series | A, B in series | 0.30/1.00 | 0.105 | 0.070 |
| TH33_1 | A, B, C in series | A, B, C in series | 0.30/1.50 | 0.105 | 0.070 |
| TH23S_1 | as TH23_1, through a footer that is off while SLEEP2 is 1 | none | 0.30/1.50, and 0.30/0.13 in series with the PMOS | 0.097 | 0.104, against the wake precharge |

TH23S_1 is the sleep-gated TH23 of the Korean reference. It returns to NULL only through sleep, and its PMOS keeper is the hold pull-up, in series with a switch that SLEEP1 turns off. Its circuit, its ports and the devices added beyond the reference are described in `cells/TH23S_1/README.md`. `make staticpath` settles the schematic of every gate as switches in each legal state reached from both held states, and fails on any path from VDD to VSS.

The synchronisers are described in `doc/synchronisers.rst`: two master-slave stages with an asynchronous active-low reset, the first stage larger for a short resolution time constant, and ck, ckb, rst and RESET_B on four horizontal Metal2 lines that the LEF carries as OBS. Their setup, hold, recovery and removal are judged by the project's own constraint bench (`make constraints`), because signoff sees no race at Q of a two-stage cell.

TH23S_1 wakes safely only when SLEEP2 falls some time after SLEEP1. While SLEEP1 is 0 and SLEEP2 is 1, the wake precharge (XP5 and XP6) charges ZB back to its NULL level, and the output stage must not open before ZB has passed its threshold, or Z rises and the hold network keeps a false DATA. The characteriser finds the least gap by bisection in a wake bench (`lullgate.wake`) that wakes the gate from NULL and from each single input at 1 and takes the worst, because an input at 1 discharges nodes of the set network with ZB in sleep and so slows the wake. It does so at each corner of the four SLEEP2 and SLEEP1 end slews, and writes the gap into the Liberty files, with a guard of 5 %, as a `removal_falling` constraint of SLEEP2 against SLEEP1. The timing of the routed block reads it from the Liberty and checks it (see Routed block), and the datasheet lists it. The Verilog model drives Z unknown when SLEEP2 falls less than `wake_gap` after SLEEP1. Its generated `specify` block sets `wake_gap` to the largest gap of the tt, ss and ff Liberty files (0.6287 ns, from ss), so at tt and ff it also flags gaps that the cell meets. `make modelcheck` wakes the model 1 ps under and 1 ps over that limit. A simulation with zero delays, where both sleep inputs fall in the same step, must define `FUNCTIONAL` to leave the check out. Signoff's `wake_null` rows wake the extracted gate from the same vectors with the gap of the Liberty at tt, ss, ff, fs and sf (fs and sf take the tt value), and its `sleep_leakage` row holds the leakage asleep to that of TH23_1 at NULL.

A keeper ratio is the keeper's W/L over the effective W/L of the weakest conducting path that it fights (1 / sum of L/W along the path). The rule table bounds both between 0.02 and 0.12. The contention bench (`lullgate.contention`) holds every gate to the bound in 95 spec rows of `signoff run`. It simulates the extracted netlist of each gate with its keepers re-sized or as drawn, and a run works when Z reaches DATA and returns to NULL within 2 ns of each input edge. TH23S_1 returns to NULL through sleep. Its inputs return to NULL while it is awake and must leave Z at DATA, SLEEP2 rises 500 ps later and must bring Z to NULL within 2 ns, and after SLEEP1 and SLEEP2 fall 1.4 ns apart Z must stay at NULL. Its hold pull-up is scaled with its switch. Its NMOS keeper stays as drawn, because the bench bounds an NMOS keeper against a reset network and the gate has none. The only path that it fights is the wake precharge, which the LVS-side QA holds to the bound.

| Runs | Keepers | Row of each gate |
|---|---|---|
| bound | both at the bound, at tt, ss, ff, fs and sf | works at each corner |
| drawn | both as drawn, at the same corners | works at each corner, and each keeper's W is at most its bound W |
| search | one keeper at 2, 4, 8 and 16 times its bound, the other at its bound | the first failing multiple is 2 |

The search raises the NMOS keeper, then the PMOS keeper, tries the corners in the order tt, ss, ff, fs and sf at each multiple, and stops at the first run that fails. The bench prints that multiple and corner as figures (for the PMOS keeper of TH23_1, `th23_1_keeper_p_first_failing_multiple = 16` and `th23_1_keeper_p_fails_at_ss = 16`). A gate takes 27 or 28 runs, so a call of the bench made 165 runs in about 110 core-seconds before TH23S_1, which adds 26 runs, was added. It is declared with `no_corners`, so signoff calls it once and not at each of its own corners. Every NMOS keeper that fights a reset network fails at twice its bound at tt. Every PMOS keeper still works at 8 times its bound and first fails at 16 times, so the PMOS bound is looser than it needs to be and those seven rows stay open in `signoff/pending`.

## Upset

The upset bench (`lullgate.upset`) finds the critical charge of every state-holding node of each cell in its extracted netlist. A double-exponential current pulse of the rule table's shape is injected into the node as an ngspice EXP current source. A high node is discharged, as an NMOS drain strike does, and a low node is charged, as a PMOS drain strike does. A strike upsets the cell when an output crosses VDD/2, or when a held node is on the other side of VDD/2 2 ns after the pulse starts. The critical charge is bisected on a logarithmic scale within the rule table's range, and a coarse sweep must bracket it. A node that the largest charge does not upset is reported as "> 100 fC", and one that the smallest upsets as "< 0.1 fC".

A node is struck only in the states where nothing but its keeper or its closed latch holds it, because a driven node needs far more charge (ZB of TH23_1 needs 16.0 fC with A = B = C = 0 and 7.0 fC with A = 1 at tt). For a gate these are the input vectors at which neither the set nor the reset network conducts, each with Z high and with Z low, and ZB and Z are struck in each. The vectors are taken from the gate's threshold definition and checked against the networks of its schematic. For a synchroniser the bench finds each latch in the schematic as a node that a clocked NMOS stack feeds back from one other net, and strikes both nodes of the latch only while it is closed. It reaches those states by releasing reset, giving up to one rising edge of CLK more than the stages, and changing D after the last edge. Each state is first simulated without a strike, and the levels of that run set the direction of every strike. A new synchroniser therefore needs only its entry in the bench's cell list and its spec row. TH23S_1 holds only while it is awake, because SLEEP2 drives Z through the output stage in sleep. Its run starts asleep, since only sleep brings it to NULL, and it wakes with SLEEP1 falling 1.4 ns ahead of SLEEP2 before its inputs move to the state.

signoff calls the bench at tt and ss, the corners that the specification sets for it, and each cell has a spec row that holds its least figure to `qcrit_target_fc` there (the rows name the two corners). The sweep runs on the weakest node of each cell, and a disagreement makes the bench exit 2. A call took 1,336 to 1,444 core-seconds in two runs at tt and ss, so the bench adds about 2,900 core-seconds to `signoff run`. A run at ff took 2,572 core-seconds on four cores shared with other jobs. The figures at tt and ss below come from `signoff run signoff/lullgate.toml --only spec`, those at ff from one run of `python3 -m lullgate.upset --corners ff` on the same netlists, those of TH22_1 from `python3 -m lullgate.upset --cells TH22_1 --corners tt,ss` on its extraction at commit 49e8edb, which re-sized it, those of TH23S_1 from `python3 -m lullgate.upset --cells TH23S_1` at tt and ss on its extracted netlist with the wake precharge, and those of the kit cell from the report named below. At ff SYNC3R_1 has the same least figure as SYNC2R_1, at a3 discharged with CLK high, and no cell comes within 2 fC of the target. Every least figure of the own cells is ZB discharged in a gate and a2 discharged with CLK high in a synchroniser. The same bench was run on the own cells and on sg13g2_dfrbp_1 with `--report doc/reports/upset-bench.txt` (5,178 core-seconds on four cores, on commit 68bc758 with every cell as committed here), and the datasheet takes its critical-charge columns from that committed report.

| Cell | tt (fC) | ss (fC) | ff (fC) | Weakest state |
|---|---|---|---|---|
| TH23_1 | 7.01 | 6.04 | 8.24 | A = 1, B = C = 0, Z = 0 |
| TH34W2_1 | 7.81 | 6.73 | 9.06 | A = 1, B = C = D = 0, Z = 0 |
| TH22R_1 | 6.55 | 5.65 | 7.60 | A = 0, B = 1, RESET_B = 1, Z = 0 |
| TH22_1 | 8.70 | 7.60 | not run | A = 1, B = 0, Z = 0 |
| TH22_2 | 7.60 | 6.46 | 9.06 | A = 0, B = 1, Z = 0 |
| TH33_1 | 6.55 | 5.65 | 7.70 | A = B = 0, C = 1, Z = 0 |
| TH23S_1 | 7.81 | 6.73 | not run | A = B = C = 0, awake, Z = 0 |
| SYNC2R_1 | 10.65 | 8.35 | 13.95 | stage 2 master holding 1, D = 0 |
| RSTSYNC_1 | 10.65 | 8.35 | 13.95 | stage 2 master holding 1 |
| sg13g2_dfrbp_1 (kit) | 9.96 | 7.91 | not run | net6 high with CLK high at tt, net2 low with CLK low at ss |

`make study` strikes every internal and state-holding net of every cell and of sg13g2_dfrbp_1 from every stable state, with the sweep on each, at tt and ss. It writes one report a cell under `doc/reports/upset/`, each with the command, the commit and the core-seconds of its run, and then `doc/reports/upset.txt`, a summary of their least figures and misses that names any cell with no report. It is run outside CI. The committed reports cover every cell but SYNC3R_1: no node of them is under the target, and the least figures are those of the table above or lower by up to 0.3 fC, because the study also strikes driven states and internal nodes (SYNC2R_1 and RSTSYNC_1 10.51 fC at tt and 8.24 fC at ss at gm2, sg13g2_dfrbp_1 9.69 and 7.81 fC at net6). The parts took 38,574 core-seconds in all. A synchroniser node-state took about 20 core-seconds with its sweep (SYNC2R_1 864 node-states in 17,371 core-seconds, RSTSYNC_1 336 in 7,045), a gate node-state 2 to 13 (TH23S_1 560 in 3,697), and sg13g2_dfrbp_1 27. SYNC3R_1 was stopped before it finished, because at that rate its part alone needs about 28,000 core-seconds, and it stays in `signoff/pending`.

## Decks

The decks add the checks that the kit does not make. Each reads a library (own or kit), writes a plain-text report under `build/decks/DECK/` and exits 0 when clean, 1 on a violation and 2 when it cannot run. The template deck's report gives a table for each cell with every measured figure beside the template's, including the track of each pin and the Metal1 to spare around its Via1 landing.

| Deck | Command | Checks |
|---|---|---|
| template | `make deck-template` (own cells, gated), `make deck-template-kit` (seven kit cells, reported), `make kit-report` (all 84 kit cells, summary in `doc/reports/template-sg13g2_stdcell.txt`) | Height, width in sites, rails, NWell and pSD edges, every signal pin on an x track with room for a Via1 landing, every gate a rectangle |
| state-node | `make deck-state-node` (own cells, gated), `make deck-state-node-kit` (sg13g2_dfrbp_1 through the kit's LVS, reported, with the LVS log in `build/decks/state-node/kit-lvs/`) | The least edge-to-edge distance between the drain diffusions of each critical node pair, against the rule table's 0.60 um |
| abutment | `make abutment-report`, after `signoff run` | Reads signoff's abutment check from report.json, states how many junctions were laid against the 2N² + 4NK + N wanted, and fails when an item failed or a junction was left out |
| kit abutment | `make deck-abutment-kit` (the seven kit cells of `library.abuts`, reported), `make kit-report` (summary in `doc/reports/abutment-sg13g2_stdcell.txt`) | The kit's own DRC (run_drc.py) on the kit cells laid against each other, side by side and across each rail |
| LVS-side QA | `make deck-lvs-qa` (own cells, gated), `make deck-lvs-qa-kit` (the seven kit cells of `library.abuts`, reported), `make kit-report` (all 84 kit cells, summary in `doc/reports/lvs-qa-sg13g2_stdcell.txt`) | Every MOS body on its supply through a tap that the kit's LVS recognises, and every declared keeper's W/L over that of the weakest path it fights, against the rule table's bounds |

### LVS-side QA

The LVS-side QA reads the netlist that the kit's KLayout LVS deck (run_lvs.py) extracts from each cell without a schematic. `python3 -m lullgate.decks.kit_lvs` makes it in `build/decks/lvs_qa/LIBRARY-lvs/`, in about 20 s a cell on an idle core. run_lvs.py writes its database of nets and shapes (the `.lvsdb`) only when it compares, so the cell is run a second time, an own cell against its own extraction and a kit cell against the kit's CDL, and that comparison is not judged. The deck uses this extraction and not `signoff extract`, because signoff writes no netlist when its LVS fails, and a removed tap makes it fail.

The internal nets of an own cell are named by the points of `build/cells/NAME.nodes.yaml`, and the nets of a kit cell by its CDL through the comparison. The supplies are the nets under the Metal1 labels VDD and VSS. Every PMOS body must be on the VDD net and every NMOS body on the VSS net. The kit's deck joins a well to Metal1 only through a tap (an ntap in the NWell, a ptap in the substrate), and as it is run here it does not join nets by their labels. A text that names the NWell VDD therefore leaves it a net of its own, which the deck reports as not joined.

Each cell declares its keepers in the `cells` section of the rule table: the node that a keeper holds, the net that drives it (`from`), its devices and the devices of the network that it fights, all by their names in the schematic (in the CDL for a kit cell). The deck checks the declaration against the extracted circuit, so that no keeper can be left out:

- Two nets that drive each other through channel paths to the supplies form a loop, and every loop must have a declared node.
- Every device that is driven by the `from` net on a path from the node to a supply must be one of the node's declared keepers.
- The declared network must hold exactly the devices on the paths that pull the node away from the keeper's supply, towards the other supply or a signal port.

A keeper's W/L (1 / sum(L/W) for a stack) is divided by the effective W/L of the weakest path of its network that can conduct while the keeper is on. A path can conduct when all its gates can take their on values at once, with the supplies fixed and the output of a plain inverter opposite to its input. Parallel devices with the same gate add. The ratio must lie between `keeper_ratio_min` and `keeper_p_ratio_max` or `keeper_n_ratio_max`. A keeper that is off whenever its network conducts never fights a write, so it is reported with its ratio against the weakest path that can conduct and is not bounded. A cell with no loop is reported as having no keeper.

The bound applies to the keepers of the threshold gates, which Z drives alone, so they fight every set and every reset. The deck finds the ratios of the keeper table above. The feedback stacks of the synchronisers (eight in SYNC2R_1 and RSTSYNC_1, twelve in SYNC3R_1) are reported with ratios from 0.50 to 2.29 against their write paths, and those of sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 with ratios from 0.49 to 1.50. None of them is bounded, because the clock device of each stack (XP14, XN13, XP19, XN18 and so on, or MP6, MN5, MP11 and MN10 in the kit) is off whenever the pass gate that writes its node is on. In the kit's master latch MN7 also cuts the NMOS stack while MP7 sets net6 at reset. RSTSYNC_1 writes a1 from VDD, so nothing pulls a1 low against its PMOS stack.

On the kit, `make deck-lvs-qa-kit` finds the seven sample cells clean. `make kit-report` runs the deck over all 84 kit cells and is reported, not gated. Of the 79 kit cells with transistors, every body is on its supply through a tap, and 62 cells have no loop. The loops of sg13g2_dfrbp_1 and sg13g2_dfrbpq_1 are declared. The other 15 sequential cells have 22 loops with no declared keeper, which the report lists as violations:

- the flip-flops sg13g2_dfrbp_2 and sg13g2_dfrbpq_2, and the scan flip-flops sg13g2_sdfbbp_1, sg13g2_sdfrbp_1, sg13g2_sdfrbp_2, sg13g2_sdfrbpq_1 and sg13g2_sdfrbpq_2
- the latches sg13g2_dlhq_1, sg13g2_dlhr_1, sg13g2_dlhrq_1, sg13g2_dllr_1 and sg13g2_dllrq_1
- the clock gates sg13g2_lgcp_1 and sg13g2_slgcp_1, and the bus holder sg13g2_sighold

sg13g2_antennanp holds only diodes, which the deck does not check, and the four fill cells hold no device.

### Kit abutment run

signoff's abutment check lays the own cells against each other and against the kit cells of `library.abuts`, but never those kit cells against each other. `make deck-abutment-kit` (`python3 -m lullgate.decks.kit_abutment`) lays the seven kit cells with klayout.db into one GDS under `build/decks/kit-abutment/` and runs the kit's run_drc.py on it once, with `--no_density` because the density rules are judged over a whole die. It lays each cell alone, then every unordered pair of the 2K cell edges side by side (2K² + K = 105 junctions for K = 7, with a cell mirrored about its y axis where its left edge meets the other), and every pair of cells stacked across VDD and across VSS with one of them flipped in x (56 stacks). The groups lie 20 um apart. Nothing is run or written inside the kit.

A marker that a cell also shows in the same place when it is laid alone is that cell's own, and the report lists it once under the cell. Every other marker is new at the junction and is listed by rule and by pair. The run exits 0 when no marker is new and 1 when some are, which the target reports without failing. It exits 2 when it cannot run, for example when the kit's deck or a cell is missing, the cells differ in height, or the results file is missing or cannot be read. run_drc.py exits 1 both on violations and on a failed run, so only a readable results file decides.

On this kit the run declares 862 rules and finds no new marker in the 105 junctions and 56 stacks. sg13g2_fill_1 alone shows one pSD.k marker, which 9 of its pairs repeat in the same place. Two runs took 71 and 87 core-seconds, and 199 and 126 s of wall time, on four cores shared with other jobs. To see that the run finds a real fault at a junction, sg13g2_inv_1 and sg13g2_nand2_1 were laid with a 0.1 um gap between the cells of each side-by-side pair. All 10 junctions then showed new Act.b and M1.b markers (40 in all) and the 6 stacks none.

### Planted faults

Each planted fault is a patch under `tests/faults` that signoff's faults check applies to a copy of the project. It expects the deck to report it.

| Fault | Change | Report |
|---|---|---|
| `pin_off_track` | Moves the C pin of TH23_1 off its track | Pin off track (template deck) |
| `pair_inside_minimum` | Moves the output inverter of TH22R_1 so that ZB and Z come 0.59 um apart | ZB and Z 0.590 um apart (state-node deck) |
| `tap_removed` | Takes the NWell tap out of the TH34W2_1 generator | Six PMOS bodies on a net that no ntap joins to VDD (LVS-side QA) |
| `keeper_past_bound` | Widens the NMOS keeper XN6 of TH23_1 to 0.345/1.00 um in the generator and the schematic | Keeper ratio 0.1201, above `keeper_n_ratio_max` (LVS-side QA) |

## Routed block

`block/ncl_fa_stage` is one dual-rail full-adder stage between two NCL register ranks, placed and routed by OpenROAD-flow-scripts on the ihp-sg13g2 platform with the library's LEF, GDS and typical Liberty added to the kit's. The input rank has six TH22R_1 gates, the adder two TH23_1 and two TH34W2_1, and the output rank four TH22R_1. Kit OR2 gates on each rail pair feed the completion C-elements (TH33_1 for the input rank, TH22_2 for the output rank), and a kit inverter gives each acknowledge. The output rank's completion enters the clock domain through SYNC2R_1 before its inverter, so that the synchroniser's reset value means NULL. The request from the clock domain comes back through SYNC3R_1, and RSTSYNC_1 makes the reset of every register.

TH23S_1 computes a sleep-gated copy of the carry rail CO1, and TH22_1 registers it, which leaves the block as CS. The copy sleeps while the clock domain requests NULL: a kit inverter makes the sleep signal from the request, and a kit delay cell, an AND2 and an OR2 make SLEEP1 and SLEEP2 from it, so that SLEEP2 rises first on entry and falls last on wake. The testbench checks that the copy is awake in every DATA wave and asleep at NULL in every NULL wave. It cannot judge the time between the falls of SLEEP1 and SLEEP2, because the kit's Verilog delays are zero, so `make block-sta` reads the wake gap from TH23S_1's Liberty arc and checks it on the routed netlist as a data check: SLEEP1 must fall at least the gap before SLEEP2 (`block/ncl_fa_stage/wake_gap.tcl`). OpenSTA reads the Liberty arc but does not time it, because SLEEP1 is not a clock. By the timing figures below (wake-gap slack plus gap), SLEEP1 falls 0.416 ns ahead of SLEEP2 at tt, 0.657 ns at ss and 0.276 ns at ff. At tt and ff that is less than the model's `wake_gap` of 0.6287 ns, so a timing simulation of the block at those corners must define `FUNCTIONAL`, or it shows the carry copy unknown.

| Command | What it does |
|---|---|
| `make block` | Checks `FLOW_HOME` and that every cell's LEF, GDS and Liberty views are there, then runs the flow into `build/block/` and prints the instance area and the routed wire length |
| `make block-tb` | Runs the four-phase testbench on the Verilog models through all eight input codes, in DATA and NULL waves, with the carry copy's sleep and wake |
| `make block-sta` | Times the clock domain of the routed netlist with OpenSTA at tt, ss and ff, checks the wake gap of TH23S_1, and fails on negative slack or on an unconstrained endpoint other than the NCL outputs |

The run of `make block block-tb block-sta` on the sources of commit 329ec47, with the views built from them (the LEF of TH22_1 and TH23S_1 and the Liberty at tt, ss and ff, committed after it), gave an instance area of 956 um² (8% of a 110 by 110 um core, which the power ring needs) and 1518 um of routed wire, read from the flow's `6_report.log` and `5_2_route.log`. The testbench passed all eight codes with the carry copy's sleep and wake. OpenSTA gave a worst hold slack of 0.47 ns at tt, 0.76 ns at ss and 0.30 ns at ff, at a 10 ns clock. The worst setup-type slack at each corner is that of the wake gap of TH23S_1: 0.326 ns at tt, 0.513 ns at ss and 0.218 ns at ff, against gaps of 90.3, 143.6 and 57.5 ps read from the Liberty at the sleep signals' slews. The sequencer's sg13g2_dlygate4sd3_1 is kept through the flow with `set_dont_touch` (`block/ncl_fa_stage/keep_sleep_delay.tcl`), because the flow removes buffers before placement and would otherwise leave SLEEP1 and SLEEP2 falling together. A first route without it gave a wake-gap slack of -0.065 ns at tt, which is how it was found. An untouchable instance takes no later global connection, so the same script joins its supply pins to VDD and VSS first; without that, signoff's routed check found its supplies unmatched in the kit's LVS.

The block was routed again with `make block` when the ff corner was added, with the same cells, and gave the same area, wire length and slacks at tt and ss. At ff, with the kit's `sg13g2_stdcell_fast_1p32V_m40C.lib` and `lib/lullgate_ff_1p32V_m40C.lib`, OpenSTA gave a worst setup slack of 7.62 ns and a worst hold slack of 0.30 ns, the least of the three corners. Every corner is timed with the one SPEF that the flow extracts. The worst hold check at ff is the removal of RESET_B at SYNC3R_1 (req_sync) against CLK, with RESET_B_SYNC of RSTSYNC_1 (reset_sync) as its data. Interpolated by hand from the two tables of the ff Liberty at OpenSTA's slews and load, CLK to RESET_B_SYNC takes 0.381 ns (OpenSTA 0.377 ns) and the removal time is 0.078 ns (the same in OpenSTA), which gives a slack of 0.31 ns. After the constraint and pulse-width entries of the synchronisers were characterised again from a clock cycle (run M in the section Runs of the guide Synchronisers), `make block block-sta` gave the same area, wire length and slacks at each corner.

## Rule table

The cells read every dimension from `rules/sg13g2_ncl.yaml`. Only the device sizes (W and L) and the width in sites of each gate are constants of the generators, and a generator refuses a width under Act_a or a length under Gat_a with a message that names the constant. The loader refuses a table with a missing key, an unknown key, a wrong type or a value out of range, and a kit width, space or size of zero (an enclosure, extension or area may be zero). Its message names the key. A command that hits such an error exits 2.

| Section | Contents | Source |
|---|---|---|
| `measured` | Row height, site width, rails, tap height, NWell and pSD edges and pin tracks, each with the number of kit cells that agree and the spread of values | Generated |
| `kit` | The kit's DRC rule values that the generators use, by kit rule name (Act_a, Cnt_f, M1_b and so on) | Generated |
| `own` | State-node spacing, keeper strength bounds, critical-charge target, upset and bisection settings and the side margin of the cells, each with a one-line reason | Typed |
| `cells` | Critical node pairs and keepers of own cells by schematic net and device names, and of kit sequential cells by the kit's CDL names | Typed |

The `measured` and `kit` sections are written by `python3 -m lullgate.measure` and must never be edited by hand. To regenerate them, run:

```
python3 -m lullgate.measure \
    --gds $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
    --rules $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json \
    --out rules/sg13g2_ncl.yaml
```

The script rewrites only those two sections and keeps the `own` and `cells` sections as they are.

On the IHP SG13G2 kit of this machine the measurement reads all 84 cells. Every cell has a row height of 3.78 um, widths in 0.48 um sites, Metal1 rails 0.44 um wide centred on y = 0 and 3.78 um, 0.30 um ties under the rails and its NWell at 1.75 um at both sides. The pSD edges at -0.18, 0.18, 1.76 and 3.60 um hold in 70 cells. In the 12 cells whose NWell steps down inside, pSD steps too, and sg13g2_dlhrq_1 and sg13g2_lgcp_1 have a small pSD notch. Of 282 signal pins, 264 take a Via1 landing (0.19 um with 0.01 um of Metal1 at its sides and 0.05 um at its ends, in either direction) on an x track at a multiple of 0.48 um. Of the 18 that do not, 3 cover no track at all. The architecture's count of 279 counts pins that merely cover a track line, with no room for the via.

## What is not built yet

TH23_1, TH34W2_1, TH22R_1, TH22_1, TH22_2, TH33_1, TH23S_1, SYNC2R_1, SYNC3R_1 and RSTSYNC_1 are drawn, characterised at tt, ss and ff and placed in the routed block. The upset study's part of SYNC3R_1 and the studies of the next release are not built yet. TH23S_1 misses its leakage bound asleep at ss and its wake at fs with the tt gap, and two cases of its review (the least SLEEP2 pulse and a bound on the runt at wake) are open. Each of them has a row in `signoff/pending` with its reason and figures, as do the seven contention rows of the PMOS keepers that stay open.
