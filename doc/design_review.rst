Design review findings
======================

The design review of the architecture of lullgate-decks raised thirteen
findings (R1 to R13), and each one changed the architecture before any cell
was drawn. The first table restates every failing case in a sentence or two,
with its severity, the fix made in the architecture and the test or run that
covers it. Where that test or run is not built yet, the table names the row of
``signoff/pending`` that holds it, by its key, and the row is removed once
that test runs in CI. The section given with each fix is a section of the
architecture of lullgate-decks.

The figures in the failing cases are those given in the design review of the
architecture. None of them has been run again in this repository.

Findings R1 to R13
------------------

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
   * - R1
     - The first TH23S_1 was modelled with the TH23 reset on all-zero inputs,
       which its two-device hold network cannot provide. Going from ABC = 110
       to 000 while awake left Z at 1 against the model, and waking with NULL
       inputs left ZB at its set level, so Z rose to a false DATA.
     - high
     - TH23S_1 returns to NULL only through sleep, as an MTNCL gate does, and
       the threshold definition gains a sleep-gated form. SLEEP1 gates the set
       network and the hold pull-up, and SLEEP2 gates the output stage
       (section Cells, Circuit style).
     - Exhaustive model check of the sleep-gated form (``make
       modelcheck``). The logic check of signoff on TH23S_1 with
       ``legal``. A wake bench with NULL inputs that fails if Z rises
       (``project:bench:wake-null``).
   * - R2
     - Pulling ZB to 0 in sleep while the TH23 reset stack and the keeper
       pulled it up drew 82 uA at tt, 46 uA at ss and 143 uA at ff through one
       sleeping gate. Asserting SLEEP1 ahead of SLEEP2 gave a false DATA for
       as long as the gap lasted.
     - medium
     - No legal sleep state may have a static path from VDD to VSS. Sleep is
       entered with SLEEP2 first and left with SLEEP1 first, and the state
       SLEEP1 = 1 with SLEEP2 = 0 is excluded by ``legal``. The block makes
       both signals from one sleep signal with a kit delay cell, an AND2 and
       an OR2 (section Cells, Circuit style).
     - ``make staticpath`` over every legal state. Spec row for the leakage
       of TH23S_1 asleep at tt and ss
       (``project:bench:sleep-leakage``). Block testbench through sleep and
       wake (``project:block:ncl_fa_stage:sleep-copy``).
   * - R3
     - The first upset study struck every net from every stable state, with
       20 runs each at tt and ss. About 2,000 node-states a corner at 0.4 s a
       gate trial and 1.7 to 2.6 s a synchroniser trial came to about
       128,000 core-s, 4.4 h on 8 cores, against a budget of 10 minutes.
     - high
     - CI runs a signoff bench that strikes only the state-holding nodes, from
       one high and one low state, with a 9-step bisection and one sweep
       cross-check a cell (about 2,800 core-s). The full study runs through
       ``make study`` at review and before a release, and its report is
       committed (section Upset study).
     - Stage times in core-seconds printed by ``.ci/run``. The signoff bench
       took 1,356 core-s at tt and 1,336 at ss in ``signoff run --only spec``,
       a sweep cross-check on the weakest node of each cell. The committed
       report of the full study (``project:study:upset-full``).
   * - R4
     - A sweep from 0.5 to 50 fC cannot bracket ZB of TH34W2 struck from
       A = B = C = D = 1 at tt (about 57 fC), so the agreement rule reported
       an error at tt alone. A node of RSTSYNC_1 that holds 1 and is struck
       toward 1 is never upset, so the bisection had no upper end.
     - medium
     - Bisection range and sweep both run from 0.1 to 100 fC, and results
       outside are reported as "> 100 fC" or "< 0.1 fC". A result agrees when
       it lies between the largest sweep charge with no upset and the smallest
       with one, and one side may be open only at an end of the range
       (section Upset study).
     - Unit cases of the upset code for both nodes in ``tests/test_upset.py``.
       ZB of the extracted TH34W2_1 from A = B = C = D = 1 at tt needs 41.6
       to 42.2 fC, because Z dips through VDD/2 before ZB is upset. Node y2 of
       RSTSYNC_1, holding 1 and charged, is reported as "> 100 fC".
   * - R5
     - Characterisation was budgeted at 100 runs of one second a cell, but a
       TH23 table row takes 7 to 14 s. Synchroniser constraints on the kit's
       4 by 4 grid, bisected in 10 steps and judged at Q, needed about
       9,600 core-s a corner, so the stage took 54 min to 2 h on 8 cores.
     - high
     - Stop time and step are sized for each row. Synchroniser constraints are
       2 by 2 tables at the end slews, bisected at the first stage after one
       edge to 5% in 7 steps. The budget is about 5,000 core-s for both
       corners (sections Characterisation and Budgets).
     - The char stage of ``.ci/run`` took 1,183 core-seconds for TH23_1,
       TH34W2_1 and TH22R_1 at tt and ss on a fresh clone of commit cc3bb43,
       against the 1,500 that the three gates are given. Each run is one
       table row of seven loads, with its stop time from its slew and load.
   * - R6
     - On a 2-core machine of the same kind, the times of the architecture
       add up to 95 to 115 minutes. Taking the worker count from the machine
       shortens none of them.
     - high
     - Budgets are kept in core-seconds, about 11,750 in all, which is about
       40 min on 8 cores and 105 min on 2. The 60-minute limit is not met on
       2 cores and stays a pending row. A stage that grows is cut in work per
       cell, never by leaving a cell out (section Budgets).
     - Wall time and core-seconds of each stage, printed by ``.ci/run``
       through ``scripts/timed``. A run of ``.ci/run`` on a fresh clone of
       commit 1b1368a, held to two cores with ``taskset -c 0,1`` (so that
       ``nproc`` and the worker pools saw two), took 1,645 s of wall time and
       3,110 core-seconds for the eight cells of the library, inside the
       60-minute limit. Commit 2429d6a, the one before it, took 575 s on eight cores. The
       figure must be taken again as the library grows toward the plan's
       11,750 core-seconds.
   * - R7
     - signoff finds a setup, hold, recovery or removal race only when the
       outputs differ. In SYNC2R_1, Q after one edge is the same whether D
       moves before or after CLK, because Q takes the old value of the first
       stage. Every constraint of the three synchronisers was noted as not
       simulated while the arcs check passed.
     - high
     - An own testbench checks each constraint of each synchroniser at one
       grid point. It judges the first stage at the Liberty value plus 5%,
       where it must capture, and 30% short of it, where it must not. The
       datasheet names these figures as judged by the project (section
       Characterisation).
     - ``make constraints`` in ``make test`` runs ``lullgate.constraints``
       on SYNC2R_1 and RSTSYNC_1 at tt and ss, judging the first stage at
       each Liberty value plus 5% and 30% short of it. The planted fault
       ``halved_setup`` halves SYNC2R_1's setup in a copy of the Liberty and
       must fail the bench.
   * - R8
     - The own abutment report read ``build/signoff/lullgate/report.json``
       before ``signoff run`` had written it. signoff empties that folder when
       it starts, so a CI run on a fresh clone exited 2.
     - medium
     - ``make test`` runs the report after ``signoff run`` (section Sign-off
       and CI).
     - ``make test`` runs ``lullgate.decks.abutment`` after ``signoff run``,
       and CI on a fresh clone passes. ``tests/test_abutment_report.py``
       expects exit 2 when report.json is missing.
   * - R9
     - Outside a release signoff lays at most 500 abutment junctions, which
       number 2N² + 4NK + N for N own and K kit cells. Ten own and 18 kit
       cells give 930, so the same 430 junctions of own against kit cells were
       never laid while the report read clean. ``library.abuts`` also
       replaces the three default kit cells instead of adding to them.
     - high
     - Seven kit cells, the default three among them, give 490 junctions for
       ten own cells. The report fails when signoff notes that a junction was
       left out. Past ten own cells the library is split into abutment groups,
       each a signoff variant under 500 junctions (section Decks).
     - The abutment report in CI, which states 105 of 105 junctions laid for
       three own and seven kit cells. ``tests/test_abutment_report.py`` expects
       exit 1 on a real report whose note says 500 of 506 junctions were laid.
       Groups past ten own cells (``project:review:S4``).
   * - R10
     - The kit's own abutment script imports gdstk, which is not installed,
       and writes its GDS inside the PDK 84 times. run_drc.py on the full
       84 by 84 array of kit cells ran for more than 9 minutes on 8 threads.
     - medium
     - The kit run lays the pairs of the seven kit cells with klayout.db in
       ``build/`` and writes nothing into the kit. Deck runs over the whole
       kit move to ``make kit-report``, outside CI, and their summary is
       committed (section Decks).
     - Kit sample run of the template deck in CI, which must not exit 2, and
       its whole-kit report, committed as
       ``doc/reports/template-sg13g2_stdcell.txt`` by ``make kit-report``. The
       abutment deck's kit run (``make deck-abutment-kit``) lays the seven kit
       cells of ``library.abuts`` in ``build/`` in CI, and its report is
       committed as ``doc/reports/abutment-sg13g2_stdcell.txt`` by
       ``make kit-report``.
   * - R11
     - Kit cells have no nodes.yaml and no internal labels, so the state-node
       deck had no input on the kit. Exit 2 would fail every CI run, and
       exit 0 would be a silent skip.
     - medium
     - The rule table declares the critical pairs of the kit's flip-flops and
       latches by CDL net name, and the deck finds them through the
       cross-reference of the kit's LVS run. Every other kit cell is listed as
       having no declared pair (section Decks).
     - ``make deck-state-node-kit`` in CI finds the pairs of sg13g2_dfrbp_1
       through the kit's LVS of the cell against its CDL and lists the other
       83 kit cells as having no declared pair. It reports net6 and net4 of
       the kit's master latch 0.230 um apart, under the own 0.60 um minimum;
       the kit run is reported, not gated.
   * - R12
     - With keeper_n_ratio_max at 0.25, a TH34W2 keeper of 0.53/1.0 um
       (ratio 0.246) left Z stuck at DATA at tt, and a keeper at ratio 0.200
       did the same at ff. A 0.15/0.279 um keeper at about the same ratio
       reset in 458 ps. A W/L ratio ignores mobility and velocity saturation,
       so the QA alone would pass a dead cell.
     - medium
     - The bounds start at 0.12, where TH34W2 resets in 179 to 727 ps at tt,
       ss and ff. A contention bench holds the bound. Every gate with its
       keeper at the bound must work at tt, ss, ff, fs and sf, and must fail
       at twice the bound (section Rule table).
     - TH34W2_1 is drawn with keepers of 0.30/1.50 um, at ratios of 0.105
       (PMOS) and 0.093 (NMOS). The contention bench ``lullgate.contention``
       runs in ``signoff run``, and with both keepers at the bound every gate
       works at tt, ss, ff, fs and sf. Its rows at twice the bound were
       restated by R14.
   * - R13
     - signoff's LVS compares the pin order of the LEF with the port order of
       the .subckt line. The LEF writer read only the GDS, whose label order
       is arbitrary (the kit's inv_1 stores Y A VSS VDD against the .subckt
       order Y A VDD VSS), so port_order failed on every cell.
     - medium
     - The LEF writer takes the pin order from the schematic's .subckt line
       (section Layout).
     - ``tests/test_lef.py``, which writes the labels in both orders and
       expects the .subckt order. The lvs check with port_order in
       ``signoff run signoff/lullgate.toml`` on TH23_1.

Findings after the first cells were built
-----------------------------------------

The first review of the built library raised R14. Unlike the figures of R1 to
R13, its figures come from runs of this repository, and the table names them.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
   * - R14
     - R12 asked every gate to fail with both keepers at twice the bound at
       each of tt, ss, ff, fs and sf. Five of those 30 rows could not be met,
       because the gate still returned to NULL inside the 2 ns window. The
       bench before this change, run on the extracted netlists, gave resets
       of 1,921 ps at ss and 1,474 ps at sf for TH23_1, 1,913 ps at ss for
       TH22_1, and 1,541 ps at ss and 1,679 ps at sf for TH22_2. Only a weaker
       set or reset network would fail there. The bench also never simulated
       the keepers as drawn, so a keeper widened from 0.30 to 0.60 um in the
       generator and the schematic of TH22_1 passed every check.
     - medium
     - The bench must be able to fail, not the gate at every corner. Each
       keeper is raised alone to 2, 4, 8 and 16 times its bound, with the
       other keeper at its bound, and the search stops at the first run that
       fails. The row asks for a failure at twice the bound. A keeper that
       first fails at a higher multiple is a listed miss with that multiple
       and corner. The keepers as drawn must work at every corner, and each
       must be no wider than its bound (section Rule table).
     - ``signoff run signoff/lullgate.toml --only spec`` on commit 739a86a,
       with the 84 rows of the contention bench. The table below gives its
       figures. Every NMOS keeper fails at twice its bound. Every PMOS keeper
       first fails at 16 times its bound, so those six rows stay open
       (``lullgate:spec:*_keeper_p_twice_fails``). The drawn runs alone do not
       catch the widened keeper. The bench, run on the extracted TH22_1 with
       either keeper edited to 0.60 um, found it working at every corner. The
       row on the drawn width catches it, at 1.76 times the bound for the
       PMOS keeper and 1.16 times for the NMOS keeper.
       ``tests/test_contention.py`` covers the search, the window and a
       widened keeper (``tests/cases/TH22_1_wide_keeper.spice``).

The reset times below were taken with both keepers at the bound. Each is the
time from the middle of the input edge to Z crossing half the supply. The
search tries the corners in the order tt, ss, ff, fs and sf, so the corner
given for each keeper is the first at which the gate failed.

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 8 8 8 24 24

   * - Gate
     - tt (ps)
     - ss (ps)
     - ff (ps)
     - fs (ps)
     - sf (ps)
     - NMOS keeper alone first fails
     - PMOS keeper alone first fails
   * - TH23_1
     - 322
     - 455
     - 210
     - 377
     - 278
     - 2 times at tt
     - 16 times at ss
   * - TH34W2_1
     - 496
     - 691
     - 324
     - 594
     - 420
     - 2 times at tt
     - 16 times at tt
   * - TH22R_1
     - 377
     - 500
     - 253
     - 456
     - 319
     - 2 times at tt
     - 16 times at tt
   * - TH22_1
     - 252
     - 344
     - 170
     - 295
     - 219
     - 2 times at tt
     - 16 times at ss
   * - TH22_2
     - 243
     - 332
     - 165
     - 284
     - 210
     - 2 times at tt
     - 16 times at ss
   * - TH33_1
     - 400
     - 540
     - 267
     - 482
     - 338
     - 2 times at tt
     - 16 times at tt

The design review of the architecture also read these parts and found them
sound: the keeper bounds at the slow corner, the template's geometry against
the kit's NW, M1 and V1 rules, the adder's equations for all eight codes, the
completion C-elements after reset, OpenSTA reading a statetable cell with
``when`` arcs, the 5 fC target against the 7.7 to 14.1 fC measured on ZB, and
the place-and-route run within its 5-minute row.

Findings after the first cells were built
-----------------------------------------

A review of the built library and of the landed work raised further findings
against the architecture. The table below holds those that the project has
covered so far.

.. list-table::
   :header-rows: 1
   :widths: 7 33 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix in the architecture
     - Test or run
   * - R20
     - The LVS-side QA was to find keepers from the circuit's structure
       alone. The contention bench's finder refuses SYNC2R_1 and RSTSYNC_1
       ("has no port Z"), every kit sample cell tried, and a TH23S_1 drawn
       from the plan ("no single inverter drives Z"), so every CI run would
       exit 2 or skip the cells silently.
     - high
     - Each cell declares its keepers, and the network that each one fights,
       in the cells section of the rule table. The deck checks the
       declaration against the extracted circuit, so that no feedback device
       goes undeclared, and reports a cell with none as having no keeper.
       TH23S_1's hold pull-up is bounded against its set network (section
       Decks).
     - ``tests/test_lvs_qa_deck.py`` on hand-written netlists (an undeclared
       feedback device, a loop with no declaration, each bound just past and
       just inside) and on TH23_1, SYNC2R_1 and the kit's sg13g2_dfrbp_1
       through the kit's LVS, each with a definite result.
       ``make deck-lvs-qa`` and ``make deck-lvs-qa-kit`` in CI, and the
       planted faults ``tap_removed`` and ``keeper_past_bound`` in
       ``signoff run``. ``make deck-lvs-qa`` bounds the hold pull-up of
       TH23S_1 against its set network.
   * - R21
     - Setup of the synchronisers at the slowest slews was 5 to 20 ps
       optimistic, because constraint runs started from the operating point.
     - medium
     - Every constraint and pulse-width trial starts after a clock cycle.
     - Listed points of ``make constraints`` (``signoff/constraint-points``).

Cases of the second review
--------------------------

A second review of the architecture, read from the project's issue tracker,
raised five more cases (S1 to S5). They were found by reading the
architecture. Only S2 concerns a part that exists, so it is the only case that
has been simulated: ``studies/review_s2_strike.py`` struck ZB of the extracted
TH23_1, and its output is committed as ``doc/reports/review-s2-strike.txt``.
The case held, and the rule stands. The upset bench now applies it to every
cell. S3 was fixed in the block's sources when
the block was built, and S5 when TH22_1 was drawn. S1 is covered by the wake
bench of TH23S_1, which waits for the extracted cell. For S4 the part is not built, so the rule was added to the
description of that part and a row of ``signoff/pending`` holds the case until
its test exists. The Run column names that test or the pending key.

.. list-table::
   :header-rows: 1
   :widths: 6 12 33 29 20

   * - Case
     - Part
     - Failing case
     - Rule added
     - Run
   * - S1
     - TH23S_1, block sleep signals
     - The order of SLEEP1 and SLEEP2 is fixed but the time between their
       edges is not. With the hold pull-up at the keeper bound, ZB rises
       slowly after wake. If SLEEP2 falls before ZB crosses the threshold of
       the output stage, Z rises and the false DATA is held until the next
       sleep.
     - Characterise the least time from the fall of SLEEP1 to the fall of
       SLEEP2 at every corner. Put it in the Liberty, the Verilog model and
       the datasheet, and check the extracted delay of the block's sleep
       signals against it.
     - Covered by the wake bench of TH23S_1 (``lullgate.wake``). It bisects
       the gap at tt, ss and ff, from NULL and from each single input at 1,
       into the Liberty as a ``removal_falling`` constraint of SLEEP2
       against SLEEP1 (90.3, 143.6 and 57.5 ps at the quickest slews on the
       extracted cell). ``make wake`` checks each value 5 % past and 30 %
       short, the ``wake_null`` rows wake the gate at the Liberty value at
       all five process corners, ``make modelcheck`` proves the model's
       check 1 ps either side of it, and ``make block-sta`` checks the
       routed sequencer against it (slack 0.326, 0.513 and 0.218 ns at tt,
       ss and ff). At fs, which has no Liberty file, the tt value is 0.5 ps
       short (``lullgate:spec:th23s_1_fs_wake_null``).
   * - S2
     - Upset signoff bench
     - The bench can pass on nodes that a network drives while the real hold
       states miss 5 fC. A strike that raises ZB from A = B = C = 0 is undone
       by the three-PMOS reset path, while with A = 1 and B = C = 0 only the
       keeper holds ZB.
     - Strike a gate only in states where both its set and its reset networks
       are off, and a latch only while it is closed. The row takes the least
       critical charge over all such states.
     - Held on TH23_1: ZB struck toward 0 needs 16.0 fC with A = B = C = 0 and
       7.0 fC with A = 1, B = C = 0 at tt (12.5 and 6.1 fC at ss), each
       bracketed by the coarse sweep. Covered by the upset bench of
       ``signoff run``, which applies the rule to every cell at tt and ss and
       finds the same 7.0 fC for ZB of TH23_1 at tt. ``tests/test_upset.py``
       strikes that node again at 0.9 and 1.1 times its figure with a 1 ps
       step.
   * - S3
     - Block acknowledge path
     - SYNC2R_1 resets to Q = 0, which through the inverted acknowledge tells
       the clock domain that DATA has arrived just after reset.
     - Feed SYNC2R_1 from the completion gate ahead of the inverter and invert
       after the synchroniser, so that its reset value means NULL. The block
       testbench starts its controller straight from reset.
     - Fixed in ``block/ncl_fa_stage/ncl_fa_stage.v``: the synchroniser takes
       the completion of the output rank before the acknowledge inverter, and
       ``make block-tb`` fails if ACK_SYNC is not 0 when reset is released.
   * - S4
     - Abutment groups
     - Once the library passes ten own cells and is split into groups, pairs
       of own cells that fall in different groups are never laid.
     - Make the groups overlap so that every pair of own cells shares a
       group. The combined abutment report fails on any own pair that no
       variant laid.
     - Combined abutment report (``project:review:S4``)
   * - S5
     - Routed block
     - TH22_1 is never placed or routed in the block.
     - Add a TH22_1 instance whose output is used, and a test that every
       built library cell appears in the final routed netlist.
     - Fixed: TH22_1 registers the sleep-gated carry copy (``copy_reg``, whose
       output is the port CS), and the block testbench checks CS against CO1.
       The test that every library cell is in the routed block is signoff's
       routed check, which fails when a row cell of the configuration is not
       placed (``uses/CELL``).

Cases of the review of TH23S_1 as drawn
---------------------------------------

TH23S_1 was drawn with two departures from the architecture's description:
the set network is cut by a footer driven from the inverse of SLEEP2 rather
than by SLEEP1, and XN9 holds ZB at 0 while Z holds DATA. The plan (the
schematic, the cell's README and the block's sleep sequencer) was given to a
reviewer with the requirements only, who was asked to break it. The
reviewer's figures come from ngspice runs of the schematic with 2 fF on Z,
bisected to 5 ps; W5 and W6 were found by reading. The reviewer found no
static path and no floating state node in any legal held state, and the
order of the sequencer held in a run with the kit's cells.

.. list-table::
   :header-rows: 1
   :widths: 6 12 33 29 20

   * - Case
     - Part
     - Failing case
     - Rule added
     - Run
   * - W1
     - Block sleep sequencer
     - With sg13g2_dlygate4sd3_1, the AND2 and the OR2 of the kit, the gap at
       ss was 659 ps against the 686 ps that the drawn cell needed with NULL
       inputs, and Z latched DATA. At tt the margin was 7 ps.
     - Size the sequencer from the characterised gap at every corner, and
       check it on the routed block against the Liberty value.
     - ``make block-sta`` reads the gap from TH23S_1's Liberty arc at tt, ss
       and ff and fails on negative slack (``block/ncl_fa_stage/wake_gap.tcl``,
       ``tests/test_wake_gap_sta.py``).
   * - W2
     - TH23S_1 wake bench
     - An input at 1 in sleep discharges nodes of the set network with ZB,
       so a single DATA input slows the wake: with only B = 1 the least gap
       was 759 ps at tt and 1,257 ps at ss, against 407 and 686 ps with NULL
       inputs. A gap bisected with NULL inputs alone latched a false DATA.
     - Add a wake precharge of ZB (XP5 and XP6) that conducts only while
       SLEEP1 = 0 and SLEEP2 = 1. Wake the gate from NULL and from each
       single input at 1, and take the worst, in every wake bench.
     - ``lullgate.wake`` (``held_vectors`` and ``worst``, with their tests in
       ``tests/test_wake.py``), and the precharge in the schematic and layout
       of TH23S_1.
   * - W3
     - TH23S_1 return to NULL
     - A 500 ps pulse on SLEEP2 with SLEEP1 held at 0 did not return a held
       DATA to NULL at tt or ss, and the wake constraint cannot see it,
       because SLEEP1 never moves.
     - The precharge returned DATA to NULL with a 200 ps pulse at tt in the
       reviewer's run. A minimum pulse width of SLEEP2 is not characterised.
     - ``project:review:W3`` in ``signoff/pending``.
   * - W4
     - Wake criterion
     - At the Liberty value with NULL inputs, Z of the drawn cell peaked at
       32 % of VDD at tt, a runt that enters TH22_1 while ki_out is 1.
     - The wake benches call a wake good only when Z peaks under half of VDD
       and ends under a tenth of it, and the precharge lowers the peak.
     - ``lullgate.wake`` prints the peak of each ``wake_null`` run as a
       figure. A bound tighter than half of VDD on the peak is not set
       (``project:review:W4``).
   * - W5
     - Block timing of the gap
     - A number copied into the timing script goes stale, and a check
       written without edges checks the entry as well, or the wrong
       direction.
     - Read the value from the Liberty as OpenSTA reads it, and check the
       falling edges only, as a data check that SLEEP1 falls at least the
       gap before SLEEP2.
     - ``block/ncl_fa_stage/wake_gap.tcl`` with ``tests/test_wake_gap_sta.py``
       (the gap met, just past, swapped signals and a Liberty without the
       arc).
   * - W6
     - TH23S_1 documentation
     - The port table said that SLEEP1 sleeps the set network, which the
       drawn cell cuts through SLEEP2.
     - Describe each sleep input by what it drives in the drawn cell.
     - ``cells/TH23S_1/README.md`` and the datasheet's pin table.
