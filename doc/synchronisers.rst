Synchronisers
=============

SYNC2R_1, SYNC3R_1 and RSTSYNC_1 bring signals into a clock domain. SYNC2R_1
and RSTSYNC_1 are two master-slave flip-flop stages on the rising edge of CLK,
and SYNC3R_1 is three. RESET_B low clears every stage and the output at once,
without a clock. The three cells are drawn by one generator. SYNC2R_1 and
RSTSYNC_1 have the same size (23.52 by 3.78 um, 88.91 um2) and the same
transistors, except that the first stage of RSTSYNC_1 takes VDD where SYNC2R_1
takes D. SYNC3R_1 adds a third stage of the sizes of stage 2 before the output
buffer, which makes it 32.16 by 3.78 um (121.56 um2). Its ports are those of
SYNC2R_1.

Inside each cell, CLK drives the clock inverters ``ckb`` and ``ck``, and
RESET_B drives the inverter ``rst``. In stage n, a master pass gate writes
``an`` while CLK is low, ``mn`` is NAND(``an``, RESET_B), a slave pass gate
writes ``xn`` while CLK is high, and ``yn`` is NOR(``xn``, ``rst``). Two
inverters buffer the last stage (``y2``, or ``y3`` in SYNC3R_1) to the output. Because reset acts on the NAND and the
NOR of every stage, it clears the master and the slave of each stage whatever
the level of CLK.

Pins
----

.. list-table::
   :header-rows: 1

   * - Cell
     - Pin
     - Direction
     - Function
   * - SYNC2R_1, SYNC3R_1
     - D
     - input
     - Taken into stage 1 at the rising edge of CLK
   * - SYNC2R_1, SYNC3R_1, RSTSYNC_1
     - CLK
     - input
     - Clock, rising edge
   * - SYNC2R_1, SYNC3R_1, RSTSYNC_1
     - RESET_B
     - input
     - Asynchronous clear, active low
   * - SYNC2R_1
     - Q
     - output
     - Stage 2: D as it was two rising edges of CLK before
   * - SYNC3R_1
     - Q
     - output
     - Stage 3: D as it was three rising edges of CLK before
   * - RSTSYNC_1
     - RESET_B_SYNC
     - output
     - Stage 2: falls with RESET_B, rises at the second rising edge of CLK
       after RESET_B rises
   * - SYNC2R_1, SYNC3R_1, RSTSYNC_1
     - VDD, VSS
     - supply
     -

Function
--------

At every rising edge of CLK with RESET_B high, stage 1 takes D (VDD in
RSTSYNC_1) and every later stage takes the old value of the stage before it.
While RESET_B is low, every stage and the output are 0, and clock edges have
no effect. Every stage powers up at 0 in the Verilog models, which are
``cells/SYNC2R_1/SYNC2R_1.v``, ``cells/SYNC3R_1/SYNC3R_1.v`` and
``cells/RSTSYNC_1/RSTSYNC_1.v``.

The Liberty function is a statetable with one internal node for each stage,
and the output pin names the last one as its internal node::

    statetable ("CLK D RESET_B", "IQ1 IQ2") {
      table : "- - L : - - : L L, \
               R L H : L - : L L, \
               R L H : H - : L H, \
               R H H : L - : H L, \
               R H H : H - : H H, \
               ~R - H : - - : N N";
    }

The statetable of SYNC3R_1 has a third node (``IQ1 IQ2 IQ3``) and eight
clocked rows, one for each level of D and of the two stages that shift on.
The logic check of signoff, OpenSTA and Yosys read this form without a
warning, so the cells need no ``ff`` groups.

Timing
------

The figures below are read from the Liberty files of the run M (section
Runs), which are the committed ones. Delays are at an input slew of 0.174 ns and a load of
0.0234 pF, on the slowest side state. Setup, hold, recovery and removal are
the entries at 0.0186 ns on both the constrained pin and CLK, and pulse widths
are at 0.0186 ns. A negative setup or recovery means that the pin may still
move after the 50 % point of CLK.

.. list-table::
   :header-rows: 1

   * - Figure
     - SYNC2R_1 tt
     - SYNC2R_1 ss
     - SYNC3R_1 tt
     - SYNC3R_1 ss
     - RSTSYNC_1 tt
     - RSTSYNC_1 ss
   * - CLK to output, rise (ns)
     - 0.488
     - 0.750
     - 0.534
     - 0.825
     - 0.488
     - 0.750
   * - CLK to output, fall (ns)
     - 0.369
     - 0.560
     - 0.392
     - 0.598
     -
     -
   * - RESET_B to output, fall (ns)
     - 0.370
     - 0.558
     - 0.428
     - 0.653
     - 0.370
     - 0.558
   * - Setup of D rising, D falling (ns)
     - -0.038, 0.003
     - -0.061, 0.009
     - -0.064, -0.003
     - -0.106, -0.001
     -
     -
   * - Hold of D rising, D falling (ns)
     - 0.052, 0.002
     - 0.083, -0.001
     - 0.079, 0.009
     - 0.133, 0.010
     -
     -
   * - Recovery of RESET_B (ns)
     - -0.110
     - -0.179
     - -0.152
     - -0.252
     - -0.110
     - -0.179
   * - Removal of RESET_B (ns)
     - 0.114
     - 0.186
     - 0.159
     - 0.266
     - 0.114
     - 0.186
   * - Shortest CLK high, CLK low (ns)
     - 0.133, 0.158
     - 0.220, 0.258
     - 0.164, 0.214
     - 0.283, 0.333
     - 0.133, 0.158
     - 0.220, 0.258
   * - Shortest RESET_B low (ns)
     - 0.151
     - 0.239
     - 0.195
     - 0.308
     - 0.158
     - 0.245
   * - Capacitance of CLK, D, RESET_B (fF)
     - 3.03, 5.52, 16.29
     - 2.92, 5.65, 16.05
     - 3.03, 5.52, 23.88
     - 2.92, 5.65, 23.59
     - 3.03, -, 16.75
     - 2.92, -, 16.51
   * - Leakage (pW)
     - 605
     - 3271
     - 757
     - 4089
     - 637
     - 3400

Setup, hold, recovery and removal are 2 by 2 tables at the end slews of the
grid, 0.0186 and 2.5074 ns, on both the constrained pin and CLK. The pulse
widths are tables at the same two slews. At 2.5074 ns the entry is the
shortest pulse that still reaches both rails, and the cell was simulated to
work there.

What is judged, and by what
---------------------------

signoff judges every figure of the three cells but four. Its logic check runs
the transistors against the Verilog model and the statetable. Its liberty
check reads the files with OpenSTA and Yosys and compares pins, area, arcs and
the ``specify`` blocks with the other views. Its arcs check simulates the
delay and slew tables, the capacitances, energies and leakage, and the three
pulse widths, which must work just past the stated value and be disturbed
30 % short of it.

The four that signoff does not simulate are setup, hold, recovery and removal.
It looks for a race at the output, and after one clock edge the output of a
cell of two or three stages is the same whichever of the two pins moved first,
so it notes these constraints as not simulated. The project's own constraint bench judges
them instead, at the first stage (``y1``), once for each corner (``make constraints``)::

    python3 -m lullgate.constraints --lib lib/lullgate_tt_1p20V_25C.lib --corner tt --points signoff/constraint-points

For each constraint of each cell, the bench takes the grid point where the
value is largest against the resolution of the search (below). At the Liberty
value plus 5 % of it, stage 1 must take the new value after one rising edge of
CLK (setup, recovery) or keep the old one (hold, removal). At 30 % short of
the value it must not. The bench also judges each point of the corner that
``signoff/constraint-points`` lists, a row a line with the cell, corner,
timing type, edge of the constrained pin and the two slews. At a listed point
stage 1 must do as promised at the Liberty value plus 5 % of it or 2 ps,
whichever is more, which is the tolerance of the specification. The short side
is not judged there, because at the slowest slews the bracket of the
characterisation can be wider than 30 % of the value. The bench runs each
trial as the characteriser does, with the same lead-in (below). It prints one
line for each check and exits 0 when all pass, 1 when one fails and 2 when it
cannot run, for instance for a missing netlist in ``build/extracted``, a
missing table, a listed point that is not on the grid, a garbled row or an
ngspice error.

How the cells are characterised
-------------------------------

``python3 -m lullgate.char`` characterises the synchronisers in the same run
as the gates, from the netlists of ``signoff extract``, and writes them into
the same Liberty files, one for each corner. Thresholds are 50 % for delays and 20 % to 80 %
for slews, and inputs are straight ramps. Each cell is first walked once
through all of its states, and every later run starts in its state from the
voltages that the walk recorded, set as nodesets. The delay tables use the
side state that is slowest at a slew of 0.3294 ns and a load of 0.0648 pF.

Every constraint and pulse-width run starts with a lead-in, because a node
that floats while CLK is low (between XP13 and XP14 in stage 1's master
feedback) sits at its leakage level at the operating point, where any clock
cycle leaves it elsewhere, and its charge reaches ``a1`` when the feedback
closes. The lead-in starts from a walked state and is the fewest single-pin
changes that hold a full cycle of CLK and end at the vector and stages of the
trial. Each change takes the slew of its pin in the trial, or the quickest
slew for a pin that the trial does not move, and holds as a step of the walk
does before the next change begins. In setup the stages hold the old level of
D, and CLK rises and falls with D there. In hold the cycle takes D at the
level of its late edge, then D moves to the level that stage 1 must take, so
stage 1 changes at the measured edge. In recovery and removal the cycle runs
with RESET_B low. A trial fails to start, and stops its search, when stage 1
or the output is not at its level at the start or at the end of the lead-in.

A constraint or a pulse width is found at one point of its table by a ladder
of offsets, which brackets the value, and then by bisection. The bisection
stops when the two ends of the bracket lie within 5 % of the value, after at
most 7 steps. Both settings are ``constraint_bisection_tolerance_pct`` and
``constraint_bisection_steps`` in the ``own`` section of the rule table. A
value near zero cannot meet a share of itself, so the bracket may also stop
at 1 ps, or at a thousandth of the two ramps where that is more. Stage 1 is
judged 1 ns after the last edge at tt and ff and 1.5 ns at ss, and a node that is
not within 20 % of a rail by then counts as a failure. A pulse width is judged
at the first and the last stage, and both must end at the level that the
pulse writes.

In the run M the three synchronisers took 1,295 core-seconds at tt, 1,277 at
ss and 1,335 at ff, of which the constraint and pulse-width searches took 802,
790 and 842. SYNC3R_1 took about half of each figure. Before the lead-in,
the same three cells took 1,040 core-seconds at tt, with 523 in the searches,
in a run of ``python3 -m lullgate.char --corner tt --cells
SYNC2R_1,SYNC3R_1,RSTSYNC_1`` on commit 2f7aeed. The characteriser prints
these figures for each cell when it ends.

Against kit flip-flops
----------------------

``python3 -m lullgate.char.compare`` puts each cell and a chain of kit
flip-flops of the same depth, each taking the Q of the one before, into the
same bench. SYNC2R_1 and RSTSYNC_1 are set against two ``sg13g2_dfrbp_1``, and
SYNC3R_1 against three ``sg13g2_dfrbp_1`` and against three
``sg13g2_dfrbpq_1``. Every chain uses the kit's netlist from ``signoff
extract`` and the same clock, slew (0.174 ns) and load (0.0234 pF). Energy is
what VDD gives over two clock periods, less the standing current, halved to
give one rising and one falling edge of CLK. With an idle clock, D and the
stages stay. With data moving, the stages start at alternating levels and D
changes in each period, so that every stage and the output switch once for
each pair of edges. Leakage is the mean over the input vectors of the mean
over the states. This is not the Liberty's ``cell_leakage_power``, which is
the mean of the ``leakage_power`` groups and so gives a vector at which the
output can store either level twice the weight. Area comes from the LEF of
each cell.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - SYNC2R_1
     - 2 x sg13g2_dfrbp_1
     - RSTSYNC_1
     - 2 x sg13g2_dfrbp_1, D at VDD
   * - Area (um2)
     - C-tt
     - 88.91
     - 105.24
     - 88.91
     - 105.24
   * - CLK to output, rise (ps)
     - C-tt
     - 487.9
     - 284.8
     - 487.9
     - 284.8
   * - CLK to output, fall (ps)
     - C-tt
     - 368.6
     - 272.2
     -
     -
   * - Energy per edge pair, idle clock (fJ)
     - C-tt
     - 47.35
     - 43.60
     - 47.19
     - 43.15
   * - Energy per edge pair, data moving (fJ)
     - C-tt
     - 103.66
     - 125.82
     -
     -
   * - Leakage (pW)
     - C-tt
     - 605.1
     - 918.0
     - 636.6
     - 926.8
   * - CLK to output, rise (ps)
     - C-ss
     - 750.1
     - 422.3
     - 750.0
     - 422.3
   * - CLK to output, fall (ps)
     - C-ss
     - 559.9
     - 411.0
     -
     -
   * - Energy per edge pair, idle clock (fJ)
     - C-ss
     - 38.16
     - 34.81
     - 38.02
     - 34.42
   * - Energy per edge pair, data moving (fJ)
     - C-ss
     - 83.85
     - 101.27
     -
     -
   * - Leakage (pW)
     - C-ss
     - 3271.1
     - 4983.6
     - 3400.4
     - 5027.1

Against the two kit flip-flops, each synchroniser takes 16 % less area,
31 % to 34 % less leakage and 17 % to 18 % less energy when its data moves.
Its idle clock costs 9 % to 11 % more, and its clock-to-output delay is 1.4
to 1.8 times that of the kit pair.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - SYNC3R_1
     - 3 x sg13g2_dfrbp_1
     - 3 x sg13g2_dfrbpq_1
   * - Area (um2)
     - C-tt
     - 121.56
     - 157.85
     - 146.97
   * - CLK to output, rise (ps)
     - C-tt
     - 534.4
     - 284.8
     - 258.5
   * - CLK to output, fall (ps)
     - C-tt
     - 392.5
     - 272.2
     - 258.2
   * - Energy per edge pair, idle clock (fJ)
     - C-tt
     - 64.63
     - 65.40
     - 65.38
   * - Energy per edge pair, data moving (fJ)
     - C-tt
     - 139.75
     - 181.78
     - 171.87
   * - Leakage (pW)
     - C-tt
     - 756.8
     - 1378.4
     - 1235.2
   * - CLK to output, rise (ps)
     - C-ss
     - 824.9
     - 422.3
     - 381.6
   * - CLK to output, fall (ps)
     - C-ss
     - 597.6
     - 411.1
     - 388.4
   * - Energy per edge pair, idle clock (fJ)
     - C-ss
     - 52.05
     - 52.22
     - 52.20
   * - Energy per edge pair, data moving (fJ)
     - C-ss
     - 112.93
     - 146.27
     - 138.41
   * - Leakage (pW)
     - C-ss
     - 4089.0
     - 7471.2
     - 6818.1

Against the three kit flip-flops, SYNC3R_1 takes 17 % (sg13g2_dfrbpq_1) and
23 % (sg13g2_dfrbp_1) less area, 39 % to 45 % less leakage and 18 % to 23 %
less energy when its data moves. Its idle clock costs within 1 % of the kit
chains, and its clock-to-output delay is 1.4 to 2.2 times theirs.

By the kit's LEF, SYNC2R_1 takes 0.91 of the area of two sg13g2_dfrbpq_1
(88.91 against 97.98 um2), and SYNC3R_1 takes 0.83 of the area of three
(121.56 against 146.97 um2). The third stage adds 32.66 um2, which is less
than one sg13g2_dfrbpq_1 (48.99 um2).

Runs
----

.. list-table::
   :header-rows: 1

   * - Run
     - Command
   * - M
     - ``make lib``, which runs ``python3 -m lullgate.char`` for every cell at tt, ss and ff side by side, then ``make views``
   * - C-tt
     - ``python3 -m lullgate.char.compare --corner tt``
   * - C-ss
     - ``python3 -m lullgate.char.compare --corner ss``

The run M was made on eight cores on commit c99d805, which starts every
constraint and pulse-width run with its lead-in, with the netlists that
``signoff extract signoff/lullgate.toml NAME`` wrote, and ``make views``
copied its Liberty files into ``lib/``. It changed only constraint and
pulse-width entries of the synchronisers. The runs C-tt and C-ss were made on commit
ed19734, with the netlists of SYNC2R_1, SYNC3R_1, RSTSYNC_1, sg13g2_dfrbp_1
and sg13g2_dfrbpq_1 from ``signoff extract`` and the LEF of every cell from
``build/lef``.
