=============
Design review
=============

1. Findings
-----------

The weak points of the plan lie in the dynamic nodes of the TSPC cells and in
figures that were assumed rather than measured. A stored node leaks away on a
slow clock and a slow CLK edge makes a divider divide by 1, so the block's
lowest FIN and every CLK slew limit must follow from measured figures. Some
specification rows could pass a cell that fails in use, and the area limits
could never be met as sign-off measures area. The CI budget and the router's
use of Metal2 rested on estimates or unproven results that no run would
report.

The two rounds of "decimator-cells: design review of the plan" found 17 such
faults, 12 in its sections 2 to 4 and 5 in its section 6, each shown by a
failing case. No fix relaxes a requirement. Each finding below gives its case,
its severity, the change made, the test or run that must show the change holds,
and its status in the project. Sections 3 to 5 hold the first round and
section 7 the second. Section 6 holds four further cases, found by reading the
plan and the specification, with the rules they put on the cells. Section 8
holds faults that runs at the Liberty files' own figures found.

Severity follows the scale below.

========  =================================================================
Severity  Meaning
========  =================================================================
high      a cell or the block would fail in use, or a specification row
          could pass a cell that does not work
medium    a check, constraint or budget would be wrong or unjudgeable, and
          nothing in the run would say so
low       the run fails loudly, and the change only makes it pass
========  =================================================================

2. Summary
----------

The table lists the findings of both rounds, each with its severity and
whether its test exists in the project.

=======  ==========================================  ========  ===============
Finding  Subject                                     Severity  Test exists
=======  ==========================================  ========  ===============
L1       presc23_1 Liberty warning                   low       yes
L2       fixed-seed Monte Carlo fault                medium    not yet
L3       dynamic cells on slow clocks                high      not yet
L4       divide by 1 on slow CLK edges               high      yes
L5       voided spread row, stale rate               medium    not yet
B1       characterisation run count                  medium    yes
B2       area limits against the bounding box        high      yes
B3       lowest-rate row too loose                   high      not yet
B4       block margin on fmin                        high      not yet
O1       merged flip-flop function                   high      in part
O2       MC constraints in the wrong state           medium    yes
O3       CLK slew index past the working range       medium    yes
R1       block lowest FIN from the specified fmin    high      not yet
R2       presc23_1 fmin in the easier modulus        high      not yet
R3       unproven Metal2 in one CP-SAT objective     medium    yes
R4       CI budget rows from estimates               medium    in part
R5       fmax criterion against a divide by 3        low       not yet
=======  ==========================================  ========  ===============

Every finding without a test stands as a row of signoff/pending under the part
that will hold its test.

3. Limits, errors and mode changes
----------------------------------

3.1 L1, presc23_1 Liberty
~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: When the first ff group of presc23_1 refers in its next_state to the
   variable of the second group, OpenSTA 3.1.0 warns that the port is unknown
   (Warning 1130), and signoff's liberty check fails on the warning.
:Severity: low
:Fix: The first group reaches S2 through pin Q, whose function is the second
   group's variable, and the second group names the first group's variable
   directly ("decimator-cells: architecture", section 7).
:Test: ``signoff run --only liberty,logic,arcs`` on presc23_1 at its first
   characterisation.
:Status: done. In the .ci/run of commit 2214ce7 on a clean clone, on two cores, signoff's
   liberty (76 of 76), logic (25 of 25) and arcs (172 of 172) checks passed
   with presc23_1 in the two-group form.

3.2 L2, fixed-seed Monte Carlo fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: A ``.option seed=1`` written into a plain deck lands after the seed that
   signoff's header sets, and the earlier one is used, so every sample still
   differs and the fault goes uncaught. A bench that really fixes the seed makes
   the row unjudgeable, which signoff does not count as a catch.
:Severity: medium
:Fix: The Monte Carlo bench is a command, benches/mc.py, that builds its deck
   around $SIGNOFF_HEADER. The fault patch replaces the header's seed, and its
   [[fault]] entry runs tools/mc_spread.py, which prints "zero spread".
:Test: the [[fault]] entry, and unit tests of tools/mc_spread.py.
:Status: not yet. Neither the bench nor the tool exists.

3.3 L3, dynamic cells on slow clocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The first block clocked tspc_div2_2 at FIN/511 and tspc_dffr_1 from the
   program word. At a FIN of 2 GHz that clock runs near 3.9 MHz with a phase of
   two thirds of its period, longer than the 0.3 us in which a TSPC stored node
   leaks away at ff, 1.32 V, 125 C.
:Severity: high
:Fix: Static kit cells hold the program register, output polarity and output
   select. Every dynamic cell runs on FIN, FIN/2 or a chain stage, and the lowest
   FIN follows from each dynamic cell's longest phase against its own fmin.
:Test: a unit test of the lowest-FIN rule over block/divider8.v and
   block/model.py, with unequal rates in both orders.
:Status: not yet. The block is not built.

3.4 L4, divide by 1 on slow CLK edges
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: With the first TSPC sizes (p 0.84 um, n 0.64 um) and a 0.8 ns CLK ramp at
   ff, 1.32 V, 125 C, tspc_div2_1 gave a Q rising edge on every CLK rising edge.
   A characterisation grid copied from the kit's slew index, which reaches
   2.5 ns, or a slow clock tree in the block would drive the cell there.
:Severity: high
:Fix: A slope bench for each clocked cell and a locked row of at least 250 ps
   at every corner and at -40 C and 125 C. The CLK pin's max_transition stays
   below the measured slew, and the CLK slew index ends at it.
:Test: the slope rows, and transients at 0.9 and 1.1 times the reported slew.
:Status: done for the central cells. benches/slope_tspc_dff_1.sp and
   benches/slope_tspc_div2_1.sp print the slope rows, and tests/test_slope.py
   runs tspc_div2_1 at 0.9 and 1.1 times its worst reported slew, from a
   committed fixture that names the run that made it. The other cells get
   their decks as they are drawn.

3.5 L5, voided spread row and stale rate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: A Monte Carlo sample that never toggles prints no tcq_ps, and the
   missing value voids the spread row. The sample rate was also read from a
   committed file that nothing in CI compared with a measurement.
:Severity: medium
:Fix: Each sample prints divides and tcq_ps, with tcq_ps set to the window
   length when Q never moves. The bench prints its rate_ghz, and a test after
   ``signoff run`` holds it to 0.8 times that run's typical fmax within 2 %.
   tools/mc_failures.py lists the seeds of failing samples.
:Test: the post-run rate test, and a unit test of tools/mc_failures.py on a run
   folder with one failing sample.
:Status: not yet. The Monte Carlo bench does not exist.

4. Budgets
----------

4.1 B1, characterisation run count
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: A 5 by 5 delay grid and 3 by 3 constraint grids with 12 bisection steps,
   each step its own ngspice process, come to about 11,400 transients for nine
   cells at three corners. Model loading alone then takes 37 to 40 minutes on
   two cores, where 15 were allowed.
:Severity: medium
:Fix: Each search runs in one ngspice process, bisection takes 7 steps from a
   128 ps window, the run count is planned before any run with a cap of 6,000
   transients, and CI prints each stage's time.
:Test: a unit test of ``python -m characterise plan`` with a plan just over
   the cap.
:Status: done. tests/test_characterise.py holds a plan at the cap, one just
   over it, and the library's own plan. CI prints the time of each stage.

4.2 B2, area limits against the bounding box
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: Sign-off measures area as the bounding box of every drawn layer, which
   on this template is (W + 0.48) x 4.39 um, not W x 3.78 um. The kit's
   sg13g2_xor2_1 measures 18.96 um2 that way, so an area limit of 14.5 um2 for
   tgxor2_1 could never be met.
:Severity: high
:Fix: Each area limit comes from a site budget on the bounding box. The budgets
   are listed in "Row template", section 3, and the generator fails a cell
   that exceeds its budget.
:Test: the area rows, and a generator unit test of a cell one site over its
   budget.
:Status: done. The area rows of tspc_dff_1 and tspc_div2_1 pass in the
   sign-off run of CI, and tests/test_budget.py builds a NAND2 case at its
   width of 4 sites and fails it at a budget of 3. The same test holds the
   budget in each cell's definition, cells/NAME/NAME.toml, to its area limit,
   and asks a scope row in signoff/pending of every other cell with a limit.

4.3 B3, lowest-rate row too loose
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The first fmin rows allowed 100 MHz and ran only at the three corners.
   The worst fmin is at the fast process and 125 C, which no corner reaches,
   and the first TSPC sizes needed between 1 and 2 MHz there, so the bound let
   through a cell 50 times worse than needed.
:Severity: high
:Fix: fmin rows of at most 2 MHz, run at 125 C on every corner, and the block's
   lowest FIN taken from the measured fmin.
:Test: the fmin rows, and the C dV / I comparison from extracted capacitance
   and a DC leakage run.
:Status: not yet. benches/rate.py writes an fmin deck for each central cell,
   run at 125 C, but the decks are not in signoff/cells.toml. On the
   extracted tspc_div2_1 of commit 0b8b0eb, before its output inverter was
   buffered, at the fast corner and 125 C, ``signoff sim`` of a
   configuration that lists them gave 8.82 MHz, over the 2 MHz row. The
   C dV / I comparison in tests/test_rate_figures.py is a listed miss.

4.4 B4, block margin on fmin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: This is L3 seen from the budget. A margin of 2 on the slow corner's fmin
   left the fast hot corner uncovered, whose fmin is about 40 times higher.
:Severity: high
:Fix: as L3.
:Test: as L3.
:Status: not yet. The block is not built.

5. Ordinary operation
---------------------

5.1 O1, merged flip-flop function
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: Merging the NAND2 of tspc_nanddff_1 into the first stage inverts the data
   once more, so a single output inverter gives Q+ = A & B. Taking Q from the
   stage-3 node instead loads a dynamic node, which glitched by 0.50 V at the
   typical corner and 0.44 V at the slow one in a first transient.
:Severity: high
:Fix: Merged flip-flops drive Q from the stage-3 node through two inverters, one
   column more, inside their 16-site budget.
:Test: signoff's logic check of tspc_nanddff_1 and tspc_nordff_1 against their
   Verilog models, once the cells are drawn.
:Status: done for tspc_nanddff_1, which takes Q from the stage-3 node
   through two inverters in 12 sites. Its logic check passed in
   the .ci/run of commit 2214ce7 on a clean clone, on two cores. tspc_nordff_1 is not drawn.

5.2 O2, MC constraints in the wrong state
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: MC affects presc23_1's next state only while Q = 1. A setup or hold
   search run with Q = 0 finds no failing edge, and either writes a
   meaningless constraint or fails to bracket.
:Severity: medium
:Fix: MC setup and hold are measured with Q = 1 and written with
   ``when : "Q"`` and a matching sdf_cond. ``signoff run --only liberty,arcs``
   shows whether the arcs check honours the condition before the first full
   run.
:Test: the arcs check on presc23_1, and a characterisation unit test that
   refuses a search in the state Q = 0.
:Status: done. tests/test_characterise.py refuses an MC search in the
   state Q = 0, and the arcs check passed in the .ci/run of commit 2214ce7
   on a clean clone, on two cores. signoff's arcs check does not simulate
   the MC arcs, so the row written_mc_presc23_1 holds them (section 8).

5.3 O3, CLK slew index past the working range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The first TSPC sizes divided correctly at the fast corner and -40 C up to
   a 0.55 ns CLK slew, failed from 0.60 ns and divided by 1 from 1.0 ns, while
   the typical corner held to 1.26 ns. A CLK index copied from the kit, ending
   at 2.5 ns, would tabulate arcs the cell cannot produce.
:Severity: medium
:Fix: The CLK slew index of every clocked cell ends at its max_transition,
   which stays below the slope bench's worst-corner figure.
:Test: the slope rows at -40 C and 125 C, and a characterisation unit test that
   refuses a CLK index point above max_transition.
:Status: done for the central cells. CLK carries a max_transition of 0.9
   of the least slope figure, and the CLK slew index ends there. The least
   figure is 286.133 ps, tspc_div2_1's at the fast corner and 125 C in a
   ``signoff run --only spec`` of the four slope benches, so the
   characteriser writes 0.258 ns. tests/test_characterise.py refuses a CLK
   index point above max_transition.

6. Second review
----------------

The cases below came from reading the plan and the specification, without
simulation. Case 1 was shown by the slope bench and is fixed in the widths of
tspc_dff_1, and the held-Q benches of all three flip-flop cells pass. Case 3
is done for both dividers. Case 2 holds for the slope and held-Q benches of
presc23_1, and its rate and Monte Carlo benches are not built yet. Case 4 puts
a rule on a part that is not built yet. Each open part stands as a
scope:review row of signoff/pending. The table gives each case with the part
it concerns and its status.

=====  ===================================  ==================  ==============
Case   Subject                              Part                Status
=====  ===================================  ==================  ==============
1      pulse on a held Q                    flip-flop sizes     fixed
2      presc23_1 modulus in the benches     presc23_1 benches   in part
3      minimum CLK period                   Liberty, Verilog    done
4      reset within one CLK phase           tspc_dffr_1 bench   not built yet
=====  ===================================  ==================  ==============

6.1 Case 1, pulse on a held Q
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: A TSPC flip-flop that captures 0 twice has its stage-3 node precharged
   high when CLK rises, and both stage-3 nMOS conduct until Y discharges. The
   node dips and Q pulses although it should hold 0. Toggle loops and dividers
   never capture one value twice, so no bench sees it.
:Shown: The slope bench of tspc_dff_1 captures 0, 0, 1, 1 beside its toggle
   loop, at 100 MHz. With every nMOS at 0.60 um, the held Q moved by 25 % to
   62 % of VDD on CLK slews from 202 to 294 ps at the fast corner and 125 C,
   while the toggle loop still worked, and the row fell to 194.7 ps against
   the specification's 250 ps. The project's bench held_q_tspc_dff_1, with a
   50 ps slew at 2 GHz and a 250 ps slew at 1 GHz, had not shown it.
:Fix: n4 and n5, the stage-3 pull-down, are drawn at 0.30 um, so Y falls
   before the stage-3 node can follow. With that change the slope bench gave
   385 ps at the fast corner and 125 C on the extracted cell, and
   held_q_tspc_dff_1 gave 1.0 % of VDD at the fast corner (``signoff sim``
   of each bench with ``--corner fast_1p32V_m40C``). The toggle loop with a
   kit inverter fell from 4.69 to 4.00 GHz at the typical corner and to
   2.53 GHz at the slow one, in a schematic run with 1.5 fF on each inner
   node. A conditional precharge of Y through a pMOS gated by X also removes
   the race. It was drawn and tried, but cost three sites and brought the
   typical toggle rate down to 3.34 GHz, below the specification's 3.5 GHz.
:Test: the slope rows of tspc_dff_1, whose bench fails a run when a held Q
   moves by more than 20 % of VDD, and the project's own row
   held_q_tspc_dff_1, both at every corner.
:Rule: The fmax, slope and Monte Carlo benches of every flip-flop also capture
   0, 0, 1, 1, with MC = 1 for presc23_1, and a run fails when a held Q moves
   by more than 20 % of VDD.
:Status: held-Q rows exist for tspc_dff_1, tspc_nanddff_1 (the same value
   captured twice) and presc23_1 (MC = 1, Q held low from state S1,S2 = 00 to
   10), at every corner and at -40 C and 125 C. In the .ci/run of commit 2214ce7 on a clean clone, on two cores, the worst
   excursions were 2.21 %, 2.36 % and 11.51 % of VDD, all at the fast corner
   and 125 C, and the slope rows of all four cells passed.

6.2 Case 2, presc23_1 modulus in the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: With MC tied to 0, presc23_1 toggles S1 alone and can meet every fmax
   row, while the divide-by-3 path through S2's inverter and the series MC and
   S2 devices is slower and depends on the load on Q.
:Rule: Every presc23_1 bench runs with MC = 0 and MC = 1 over a whole number of
   output periods, with Q loaded by at least one presc23_1 CLK pin, and prints
   the worse figure.
:Status: in part. benches/slope_presc23_1.sp and benches/held_q_presc23_1.sp
   follow the rule. The fmax, fmin and Monte Carlo benches of presc23_1 are
   not built, and the row scope:review:presc23_modulus stands for them.

6.3 Case 3, minimum CLK period
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The feedback loops of tspc_div2_1 and presc23_1 lie inside the cell, so
   no setup arc covers them. Pulse widths measured with the other phase long
   leave out the loop's delay, and timing analysis can accept a clock faster
   than the cell counts.
:Rule: The Liberty file gives each divider and prescaler a minimum CLK period
   per corner, measured at the largest Liberty load on Q and, for presc23_1, in
   both moduli. The Verilog model carries the same limit.
:Status: done. The characteriser measures the shortest period at which the
   cell counts right over 12 rises, with Q reaching 9 % and 91 % of VDD, at
   both ends of the Q load index, at both extreme splits of its own pulse
   widths and in both moduli for presc23_1. It writes the worse as
   min_period on CLK in each corner's Liberty file and as a $period check
   in the cell's Verilog model. The table gives the periods of the
   characterisation committed with section 8.

   ===========  ========  ========  ========
   Cell         typ, ns   slow, ns  fast, ns
   ===========  ========  ========  ========
   presc23_1    0.267     0.424     0.173
   tspc_div2_1  0.342     0.535     0.221
   ===========  ========  ========  ========

6.4 Case 4, reset within one CLK phase
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: In a tspc_dffr_1 whose reset clears stage 1 and the stage-3 node but not
   Y, a reset pulse that starts and ends while CLK is high after a captured 1
   leaves Y high, and stage 3 restores Q = 1 on release. Recovery and removal
   miss it because reset is already low at the edge there.
:Rule: A tspc_dffr_1 bench pulses RESET_B low and high within one CLK phase,
   once with CLK high and once with CLK low, after capturing 1. Q must stay 0
   until the next rising edge at every corner.

7. Second round of the plan review
----------------------------------

The plan was changed after the first cell landing had been measured, and the
second round of "decimator-cells: design review of the plan" (section 6) read
the changed plan. Its five findings concern the block's lowest rate, the
prescaler's rate benches, the router and the CI budget. R3 is built and R4 in
part. R1, R2 and R5 wait for the block, presc23_1 and the fmax and fmin
benches, none of which is built yet, and each of the three stands as a row of
signoff/pending.

7.1 R1, block lowest FIN from the specified fmin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The block's lowest FIN was worked out from the 2 MHz fmin of the
   specification. tspc_dff_1 measures 10 MHz at ff, 1.32 V, 125 C, so a
   flip-flop on stage 8 of the chain needs its longest phase under 25 ns, and
   FIN must then exceed about 7 GHz where the plan gave 1.4 GHz. The S2 stage
   of presc23_1 is the same circuit and may measure alike, while the block
   model's test would still pass on 2 MHz. The block plan also left
   tspc_dff_1 out.
:Severity: high
:Fix: The lowest-FIN rule takes, for each cell, the larger of 2 MHz and the
   worst fmin of the latest sign-off run. The block's FIN range is stated from
   measured figures only, and tspc_dff_1 retimes on FIN or FIN/2
   ("decimator-cells: architecture", section 10).
:Test: the lowest-FIN unit test of L3, and a test after ``signoff run`` that
   applies the rule to that run's own figures.
:Status: not yet. The block is not built.

7.2 R2, presc23_1 fmin in the easier modulus
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: Suppose presc23_1 keeps dividing down to 2 MHz with MC = 0 but only
   down to 8 MHz with MC = 1. An fmin bench that keeps the lower rate of the
   two moduli, as the fmax bench does, reports 2 MHz and the row passes. The
   block switches between both moduli within every output cycle.
:Severity: high
:Fix: Over the two moduli, the fmax bench reports the lower rate and the fmin
   bench the higher one ("decimator-cells: architecture", section 9).
:Test: a unit test of each bench's reduction, with unequal rates given in both
   orders.
:Status: not yet. The fmin deck of presc23_1 runs MC = 0 and MC = 1, and
   tests/test_rate.py shows its reduction taking the higher rate with the
   values in both orders. The deck is not in signoff/cells.toml.

7.3 R3, unproven Metal2 in one CP-SAT objective
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The plan solved the wiring as one CP-SAT model whose objective weighs
   Metal2 and length together. For presc23_1 that model would hold about 4,000
   nodes and 10^5 edge variables, and with one worker the length term stays
   unproven at the time limit, so the solver ends with FEASIBLE. If that status
   counts as undecided, every cell fails. If it counts as decided, a Metal2
   jumper that nothing proved necessary goes into the LEF as an OBS without a
   word, and such an OBS of tspc_div2_1 caused the router conflicts of the
   80 % utilisation trial.
:Severity: medium
:Fix: The generator's wiring step is a grid graph solved by OR-Tools CP-SAT in
   passes. A first pass asks only for a feasible routing on Metal1 and poly.
   Only when that pass is proven infeasible do later passes allow Metal2. A
   negotiated maze routing with Metal2 open to the conflict, and then to every
   net, names the nets that take it, and the solver then tries to take Metal2
   off each of them while the other nets keep their wires. Where no maze
   routing settles, Metal2 is tried on one net of the conflict at a time, then
   on the whole conflict and then on every net. A single-net trial still
   undecided at its shorter limit is skipped, and its status is printed. A
   settled maze routing is the starting point of its pass. A last pass
   shortens the chosen routing within that routing's own wires. Each pass
   prints its status, objective and bound. A pass that must decide and ends
   undecided fails the build, and a model proven infeasible fails it with the
   nets of the conflict found.
:Test: tests/test_router.py routes a crossing without Metal2, a case that
   needs Metal2 and one that does not. It fails a proven infeasible case with
   its nets named and a case left undecided at a tiny limit without a maze
   routing, and it checks that the routing does not depend on the order of
   the nets. tests/test_maze.py checks that a settled maze routing is a
   solution of the model at once, that it is the same twice, and that a
   routing with conflicts left, no round, an unreachable terminal or an edge
   the model lacks is refused.
:Status: done.

7.4 R4, CI budget rows from estimates
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: The rows of the CI budget were estimates. Scaling the 156 s
   characterisation of an eight-core run gave 70 min for nine cells, but that
   run's log shows 1,575 transients on 2 workers at 0.2 core-seconds each. The
   plan's 5,100 transients thus take about 8.5 min on two cores, and this part
   of the finding does not hold. Routing, at up to 30 s a cell, and the growth
   of sign-off, about 8 min for nine cells before Monte Carlo, had no budget.
:Severity: medium
:Fix: The budget gives routing its own time and names the measured rates
   behind its rows ("decimator-cells: architecture", section 12). Each stage
   of ``make check`` prints its time, and .ci/run is repeated on two cores at
   each review.
:Test: the two-core run of .ci/run at each review.
:Status: in part. Every CI run prints the time of each stage. The .ci/run of
   commit 2214ce7 on a clean clone, on two cores with an empty HOME, took
   2,326 s with the four central cells. The table gives its stages.

   ================  ========
   Stage             Time, s
   ================  ========
   venv              20
   GDS and LEF       118
   unit tests        57
   walked layouts    9
   characterisation  877
   sign-off          1,245
   ================  ========

   Characterisation ran 5,973 transients at about 0.29 core-seconds each,
   more than the 0.2 assumed above, and took 14.6 min against the plan's
   8 min (section 12). Sign-off took 20.8 min of its 30 min before any
   Monte Carlo sample, with the spec check (1,134 s) and signoff's arcs check
   (779 s) running side by side. GDS, LEF and the unit tests stayed inside
   their 8 min together. The block stage does not exist yet.

7.5 R5, fmax criterion against a divide by 3
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

:Case: With MC = 1, presc23_1 holds Q high for one CLK period and low for two.
   A criterion that counts Q crossings in windows of 1.5 CLK periods, half the
   output period, finds 2, 0, 2, 0 from one start state and rejects a correct
   output. The bench would then report fmax at its lowest point, and the
   Monte Carlo rate, which follows the typical fmax, would drop with it.
:Severity: low
:Fix: The fmax bench accepts a rate when the rising crossings of Q lie exactly
   N CLK edges apart over a window of whole output periods, 24 CLK cycles,
   from any start state, and Q swings past 10 % and 90 % of VDD
   ("decimator-cells: architecture", section 9).
:Test: the fmax bench's unit test from each of the three start states of
   presc23_1.
:Status: not yet. The fmax deck of presc23_1 starts each modulus from the
   three states that one CLK edge can leave, and tests/test_rate.py passes a
   synthetic divide-by-3 from every start state. The deck is not in
   signoff/cells.toml.

8. Faults in the written views
------------------------------

Runs of the extracted cells at the figures of their own Liberty files found
the faults below. Each row gives the change and the row of
signoff/cells.toml that now holds the figures to the cells.

=====  ================================================================
Fault  Change and test
=====  ================================================================
MC     presc23_1's MC window moved with the Q load and the period after
       a short high phase. An inner inverter feeds the AOI's S2, S1's
       pull-up is doubled, and searches add 500 MHz at that phase and
       30 fF. Test: written_mc_presc23_1.
Width  One pulse was narrowed at 1 fF, the period at 50 % duty. Every
       pulse is now narrowed at 1 and 30 fF, the period at both splits 1 %
       inside Q's bands, and tspc_div2_1 buffers stage 3. Test:
       written_width_NAME.
Power  Each cell's internal_power covers only CLK rises that move Q. The
       Liberty header and the README now say so.
=====  ================================================================
