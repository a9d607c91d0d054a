.. ---------------------------------------------------------------------------
.. datasheet.rst    Method, measured figures and limits
.. ---------------------------------------------------------------------------

=====================================
cutoff-leakage-audit: datasheet
=====================================

1. Design
=========

cutoff-leakage-audit measures the static leakage of six IHP SG13G2 sequential
cells in ngspice and audits the ``leakage_power`` groups of the kit's six
shipped Liberty corners against those measurements. Every figure below comes
from the project's own ngspice runs on the kit's cell netlist
(``sg13g2_stdcell.spice``) with the models of ``cornerMOSlv.lib``. That netlist
is the kit's schematic view, without layout parasitics, so every figure of the
written library describes the cells before layout. On netlists extracted from
the kit's layouts the delay, slew and constraint tables miss their bound of 5%
or 2 ps, and the setup, recovery and hold of the flip-flops and latches are
optimistic there. No value is taken from a shipped Liberty file; the kit's
Liberty supplies only its header (units, thresholds, operating conditions), the
logic of its ``ff``, ``latch`` and ``statetable`` groups, and the shipped values
under audit.

A cell's static states are listed from its transistor netlist. Each device is a
switch, node values are iterated to a fixed point, and storage loops are the
strongly connected components of a graph over channel-connected groups. A state
is an input vector plus the values its storage loops hold, and it must be
reached from any power-up value by a sequence of input vectors, one input
changing per step. The states are checked against the kit's logic function:
every stored value that the function allows must appear, and none may
contradict it.

One ngspice session per cell and corner loads the models once and then, for
each state, clocks the state in with a transient, sets nodesets on the driven
nodes from the transient's final voltages, and solves the operating point at
each of 17 temperatures with the inputs held at their DC levels. A point counts
only if every storage node and output lies within 10% of a rail at its expected
level; an ngspice error, a missing print or a fall-back to a transient operating
point makes it an error, which is never cached and never given a value.

2. Cells and states
===================

The six cells of the first release and their states are given below. The
storage sets and counts are asserted by ``tests/test_states.py``.

.. list-table::
   :header-rows: 1

   * - cell
     - kind
     - storage loops
     - states
     - shipped groups
   * - sg13g2_dfrbp_1
     - flip-flop, active-low reset, Q and Q_N
     - {net2, net4, net5, net6}
     - 12
     - 12
   * - sg13g2_dfrbpq_2
     - flip-flop, active-low reset, Q
     - {net2, net4, net5, net6}
     - 12
     - 12
   * - sg13g2_sdfbbp_1
     - scan flip-flop, set and reset, Q and Q_N
     - {DbLatchM, DbbTG}, {DbbLatch2, pre_q}
     - 80
     - 21
   * - sg13g2_dlhq_1
     - latch, transparent high
     - {qint, qint_b}
     - 6
     - 6
   * - sg13g2_dllrq_1
     - latch, transparent low, reset
     - {qint, qint_b}
     - 10
     - 10
   * - sg13g2_slgcp_1
     - integrated clock gate (statetable)
     - {int_GATE, net6}
     - 12
     - 6

3. Measurement conditions
=========================

The temperature lists are fixed. Only the fit list is seen by the temperature
fit (section 9).

.. list-table::
   :header-rows: 1

   * - list
     - temperatures (°C)
   * - fit
     - -40, -20, 0, 25, 50, 75, 100, 125
   * - held out
     - -30, 10, 40, 65, 90, 115
   * - extrapolated (outside -40 to 125 °C)
     - -55, 140, 150

The clock-in transient steps every 2 ns with 100 ps edges and a 100 ps maximum
time step. The leakage of a state is the power delivered by all sources (VDD
and every input held high), and the power from VDD alone is recorded beside it.
Pin capacitance is charge over swing with a 100 ps (20 to 80%) ramp, under
every held vector of the other inputs that keeps the cell in functional
operation: asynchronous pins inactive, scan enable low except for the scan data
pin, which is taken with scan enable high. The Liberty value is the mean over
those vectors of the rise and fall values.

4. Cost
=======

The figures below were measured on 2026-12-20 and 2026-12-21, one ngspice thread per run. The
CI figures come from ``bash .ci/run`` on a clean clone pinned to two cores
(``taskset -c 0,1``). A characterisation budget is a count of transients, which
does not move with the machine's load; the CPU of the same transients varied by
a factor of up to 2.1 between runs on a shared machine and is given beside the
count.

.. list-table::
   :header-rows: 1

   * - item
     - figure
     - run
   * - leakage of all six cells at all six corners (792 states, 17 temperatures each)
     - 455.1 s ngspice CPU, 0.57 s a state
     - ``cutoff-leakage-audit run --sample`` in CI, two workers
   * - one session against one process per point
     - 8.64 s against 164.05 s ngspice CPU, ratio 19.0, 204 of 204 points equal
     - ``cutoff-leakage-audit bench`` (sg13g2_dfrbp_1, slow_1p08V_125C, 17 temperatures, one worker)
   * - stack table of all six cells at slow_1p08V_125C
     - 229 stacks; sg13g2_sdfbbp_1 takes 80 s of its 101 s
     - ``cutoff-leakage-audit --corners slow_1p08V_125C stacks``
   * - temperature fit of all 792 states, with the corner placement, the second simulation, reports and 36 plots
     - 9.9 s wall
     - ``cutoff-leakage-audit run --publish``, six workers
   * - delay and slew tables of sg13g2_dfrbp_1, with the supply charge of every run, maximum step 4.3 to 15 ps, gated at every cell centre and grid-edge midpoint
     - 1066 transients against a budget of 600, which is not met, so it stands in ``signoff/pending`` (554 with the gate at cell centres alone); 168.1 s ngspice CPU, 0.158 s a transient
     - ``cutoff-leakage-audit --build BUILD --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --corners slow_1p08V_125C --jobs 2`` ``timing``, ``constraints`` and ``power`` on two otherwise idle cores (``taskset -c 0,1``), 2026-12-21, from an empty build
   * - one constraint transient inside a session, 10 ps maximum step
     - 80 ms for a 0.54 ns trial at 18.6 ps slews, 0.40 s for 5.5 ns at the largest slews; a reset costs 70 ms, so trials from one held state alter only the sources
     - ``rusage`` in an ngspice pipe session of sg13g2_dfrbp_1
   * - constraints of sg13g2_dfrbp_1 from an empty cache (364 searches, 1112 single trials), maximum step 10 ps, gated at every cell centre and grid-edge midpoint
     - 4786 transients against a budget of 2200, which is not met, so it stands in ``signoff/pending`` (2181 with the gate at cell centres alone); 704.2 s ngspice CPU, 0.147 s a transient
     - ``cutoff-leakage-audit --build BUILD --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --corners slow_1p08V_125C --jobs 2`` ``timing``, ``constraints`` and ``power`` on two otherwise idle cores (``taskset -c 0,1``), 2026-12-21, from an empty build
   * - internal power of sg13g2_dfrbp_1: input pins at a maximum step of 4.3 ps, and the step convergence of its output tables at 1.075 to 3.75 ps
     - 210 transients, 52.2 s ngspice CPU; 182 transients, 89.8 s
     - ``cutoff-leakage-audit --build BUILD --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --corners slow_1p08V_125C --jobs 2`` ``timing``, ``constraints`` and ``power`` on two otherwise idle cores (``taskset -c 0,1``), 2026-12-21, from an empty build
   * - timing of the sample latch sg13g2_dlhq_1: delay and slew tables, constraints from an empty cache, input-pin power and step convergence (maximum steps 4.3 to 15 ps, 10 ps, 4.3 ps and 1.075 to 3.75 ps)
     - 676, 3959, 56 and 112 transients, 4803 in all against a budget of 2500, which is not met, so it stands in ``signoff/pending``; 55.8 s, 309.6 s, 7.3 s and 27.0 s ngspice CPU
     - ``cutoff-leakage-audit --build BUILD --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --corners slow_1p08V_125C --jobs 2`` ``timing``, ``constraints`` and ``power`` on two otherwise idle cores (``taskset -c 0,1``), 2026-12-21, from an empty build
   * - timing of the clock gate sg13g2_slgcp_1 outside CI: delay and slew tables, constraints from an empty cache, input-pin power
     - 747, 4689 and 203 transients; 114.8 s, 1486.4 s and 69.2 s ngspice CPU, against budgets of 3, 30 and 2 min CPU set after a first run of its constraints in a scratch build (1420.6 s) and before this one
     - ``cutoff-leakage-audit --jobs 6 --cells sg13g2_slgcp_1 --corners slow_1p08V_125C timing`` (``constraints``, ``power``), 2026-12-21
   * - constraints of sg13g2_sdfbbp_1 from an empty cache, non-sequential checks included, maximum step 10 ps
     - 41529 transients against a budget of 20000, which is not met, so it stands in ``signoff/pending`` (24152 with the gate at cell centres alone); 9386.2 s ngspice CPU on a shared machine
     - ``cutoff-leakage-audit --jobs 6 run --rewrite slow_1p08V_125C --publish``, 2026-12-21 (section 19.9)
   * - timing of the six cells at slow_1p08V_125C (section 19.2 gives the other corners, typ_1p20V_25C and fast_1p32V_m40C with the gates on grid lines at 93128 and 93454 transients): delay, constraints, input-pin power and step convergence
     - 88403 transients against a budget of 40000, which is not met, so it stands in ``signoff/pending`` (delay 13515, constraints 68889, input pins 3689, step convergence 2310; 51855 with the gates at cell centres alone); 17709.2 s ngspice CPU on a shared machine
     - ``cutoff-leakage-audit --jobs 6 run --rewrite slow_1p08V_125C --publish``, 2026-12-21 (section 19.9)
   * - thermal stage with the direct runs of both committed blocks above 125 °C
     - 14.5 s wall with reports
     - ``cutoff-leakage-audit run --sample`` in CI, two workers
   * - audit stage of CI (measure, stacks, report, fit, thermal, capacitance, timing, constraints and internal power of the sample, libraries, read-back checks)
     - 1557 s wall on two quiet cores with the side stages beside it, 503 s on eight, 2777 s on two loaded cores
     - ``bash .ci/run`` on clean clones of 99c6817, 2026-12-21 (section 19.8)
   * - tests and sign-off of the library at six written corners, beside the audit; sign-off of the sample with its five faults, after it
     - 144 s, 744 s and 127 s wall on two quiet cores (93 s, 1012 s and 254 s on two loaded cores)
     - the same runs
   * - paths of written cells and the counter flow, on the committed libraries of six written corners, beside the audit
     - 179 s and 23 s wall on two quiet cores, against the plan's 4 minutes on two cores for both (191 s and 21 s loaded)
     - the same runs
   * - CI as a whole
     - 1718 s wall on two quiet cores, which misses the budget of 28 minutes (1680 s) by 38 s, so it stands in ``signoff/pending`` (section 19.8); 653 s on eight quiet cores; about 3180 s on two loaded cores
     - the same runs

5. Kit median error
===================

The per-group error is \|shipped − measured\| / shipped, with measured the mean of
the group's states at the corner's own temperature. The median over a cell's
groups, and over all groups of a corner, must be at most 40% (the
specification's bound; a wider bound is allowed for power because the plain
netlists differ from the library's source). The population is every shipped
group that matches at least one reachable state, fixed before any run; a group
without a number fails the gate by name. The medians below come from
``cutoff-leakage-audit run --publish`` on 2026-12-20 (kit ihp-sg13g2
sg13g2_stdcell 0.1.4, ngspice 45).

.. list-table::
   :header-rows: 1

   * - cell
     - typ_1p20V_25C
     - typ_1p50V_25C
     - slow_1p08V_125C
     - slow_1p35V_125C
     - fast_1p32V_m40C
     - fast_1p65V_m40C
   * - sg13g2_dfrbp_1
     - 6.9%
     - 3.9%
     - 1.2%
     - 1.2%
     - 4.2%
     - 1.6%
   * - sg13g2_dfrbpq_2
     - 6.7%
     - 3.5%
     - 1.1%
     - 1.1%
     - 3.8%
     - 1.1%
   * - sg13g2_sdfbbp_1
     - 6.2%
     - 3.6%
     - 1.1%
     - 1.1%
     - 3.8%
     - 1.6%
   * - sg13g2_dlhq_1
     - 5.9%
     - 3.3%
     - 1.1%
     - 1.0%
     - 3.5%
     - 1.4%
   * - sg13g2_dllrq_1
     - 5.5%
     - 3.0%
     - 1.0%
     - 1.0%
     - 3.1%
     - 1.2%
   * - sg13g2_slgcp_1
     - 6.4%
     - 3.4%
     - 1.1%
     - 1.1%
     - 3.6%
     - 1.4%
   * - all cells
     - 6.4%
     - 3.6%
     - 1.1%
     - 1.1%
     - 3.8%
     - 1.5%

6. Findings on the kit
======================

The rules of the audit are given below, each with its limit.

.. list-table::
   :header-rows: 1

   * - finding
     - rule
   * - miss
     - a reachable state that no ``when`` string matches
   * - overlap
     - a reachable state that two or more ``when`` strings match
   * - unreachable
     - a ``when`` string that matches no reachable state
   * - mislabel
     - after dividing out the cell's median shipped/measured ratio, the best-fitting state lies outside the string and fits within 3%, and every one of the string's own states lies at least three times further in \|ln ratio\| and at least 1.5% away
   * - value
     - shipped value and measured mean differ by more than a factor of 2
   * - mixed operators
     - a ``when`` string mixes ``&`` and ``*``
   * - cell figure
     - ``cell_leakage_power`` differs by more than 1% from the equal-weight mean of the shipped per-state values (missed states filled with their measured value times the median ratio)
   * - corner scaling
     - between two corners, a group's shipped ratio differs from its measured ratio by more than 25%

The 1.5% floor of the mislabel rule lies above the widest residual of the
groups of sg13g2_dfrbp_1, sg13g2_dfrbpq_2 and sg13g2_dlhq_1 after the median
ratio is divided out, 1.13% over all six corners. The findings of the same run
are summarised below at slow_1p08V_125C.
``reports/audit_summary.md`` counts them over all corners, and
``cutoff-leakage-audit report`` lists each one in ``build/report/report.md``.

.. list-table::
   :header-rows: 1

   * - cell
     - findings at slow_1p08V_125C
   * - sg13g2_dfrbp_1
     - three strings mix ``&`` and ``*``
   * - sg13g2_sdfbbp_1
     - 60 of 80 states are missed; ``!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&Q&!Q_N`` (Q high with reset asserted) is unreachable; five strings are mislabelled, that one included; ``cell_leakage_power`` is 4.9% above the mean of the shipped states
   * - sg13g2_dllrq_1
     - ``RESET_B*GATE_N*!D*Q`` and ``RESET_B*GATE_N*D*Q`` carry the values of their Q=0 twins (0.09% and 0.11% from them, 5.6% and 9.8% from their own states)
   * - sg13g2_slgcp_1
     - 4 of 12 states are missed; ``!GATE&SCE&!GCLK`` carries the value of the missed state ``CLK&!GATE&SCE&GCLK``; ``cell_leakage_power`` is 6.0% below the mean of the shipped states
   * - sg13g2_dfrbpq_2, sg13g2_dlhq_1
     - none

Between corners, one group of sg13g2_sdfbbp_1
(``CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N``, typ_1p20V_25C to fast_1p65V_m40C)
scales 28.6% away from its measured ratio.

7. Parking
==========

A parking state keeps the contents: it is a held vector with the asynchronous
pins inactive under which every stored value is a static state, and its figure
is the mean over the stored values. Transparent latch vectors never qualify.
The picks of the same run at slow_1p08V_125C are given below (pW, all sources).

.. list-table::
   :header-rows: 1

   * - cell
     - parking, keeps contents
     - best, may lose contents
     - worst
   * - sg13g2_dfrbp_1
     - CLK=1 D=0 RESET_B=1 (2567.1)
     - reset, CLK=1 D=0 (2146.6)
     - CLK=0 D=0 Q=1 (3143.8)
   * - sg13g2_dfrbpq_2
     - CLK=1 D=0 RESET_B=1 (2529.9)
     - reset, CLK=1 D=0 (2465.6)
     - CLK=0 D=1 Q=0 (3318.9)
   * - sg13g2_sdfbbp_1
     - CLK=0 D=1 SCD=1 SCE=0 (3430.6)
     - set and reset, all other inputs 0 (2465.5)
     - CLK=1 D=0 SCD=1 SCE=1 Q=0 (4613.3)
   * - sg13g2_dlhq_1
     - D=0 GATE=0 (1503.1)
     - D=0 GATE=0 Q=1 (1374.7)
     - D=1 GATE=0 Q=0 (2106.9)
   * - sg13g2_dllrq_1
     - D=0 GATE_N=1 RESET_B=1 (1680.6)
     - reset, D=0 GATE_N=1 (1540.5)
     - D=1 GATE_N=1 Q=0 (2110.3)
   * - sg13g2_slgcp_1
     - CLK=1 GATE=0 SCE=0 (2050.1)
     - CLK=0 GATE=1 SCE=1 (1655.0)
     - CLK=1 GATE=0 SCE=1 GCLK=0 (2516.8)

8. Stack effect
===============

Per state, the report lists the off series stacks that the switch-level state
shows. Where the channel currents of a stack's two end devices differ by more
than 1.25 times, current other than the channel's feeds an inner node and the
table gives no factor for that stack; at the corner's own temperature no stack
of the six cells is affected, and sg13g2_dfrbp_1 XN5/XN6 at mos_ss and -40 °C
is the test case (about 3 aA against 530 aA). A stack's current is the PSP channel current (``ids``) of its end device
away from the body rail, and it is set against a lone off device of the same
size at the same drain-source voltage in the same session. At one stack the
factor is compared with the compact subthreshold form of "Leakage power"
(section The stack effect), with n, η and the lumped off current extracted from
single-device runs. The figures below come from ``tests/test_stack.py`` and
``cutoff-leakage-audit --corners slow_1p08V_125C stacks``, run on 2026-12-20.

.. list-table::
   :header-rows: 1

   * - stack
     - measured
     - hand calculation
   * - sg13g2_dfrbp_1 XN12 over XN13, reset state, slow_1p08V_125C
     - 14.06 pA against 53.49 pA lone, factor 3.80, net11 at 49.2 mV
     - factor 3.57, net11 at 55.3 mV (n = 1.328, η = 0.0467, vT = 34.31 mV)

The compact form leaves out the body effect of the upper device, so it reads
about 7% low; ``tests/test_stack.py`` holds the two within a factor of 1.25.

9. Temperature fit
==================

For every state ln P is fitted against temperature over the eight points of the
fit list, in one of three forms: a natural cubic spline through the points, a
cubic polynomial in T, and a temperature-independent floor plus an exponential
term. The form of each state is the one with the least worst leave-one-out
error over the six interior fit points; the end points are never left out,
because that would judge extrapolation. The fit function is handed the fit
list's records only, so no held-out record can choose the form or move the
curve. Beyond -40 to 125 °C every form continues linearly in ln P with its slope
at the nearer end, and every figure out there is flagged as extrapolated.

The fit is played back at the unseen temperatures against direct runs. Every
state at every corner must lie within 5% or 1 pW of its direct run, whichever is
larger; this gate fails CI when missed. The figures below come from
``cutoff-leakage-audit run --publish`` on 2026-12-20 over all 792 states at the
six corners.

.. list-table::
   :header-rows: 1

   * - corner
     - forms chosen
     - worst unseen error (gate 5% or 1 pW)
     - worst extrapolated error (not gated)
   * - typ_1p20V_25C
     - spline 132
     - +0.24% (sg13g2_slgcp_1, -30 °C)
     - +3.60% (sg13g2_dlhq_1, 150 °C)
   * - typ_1p50V_25C
     - spline 132
     - -0.13% (sg13g2_slgcp_1, 115 °C)
     - +1.99% (sg13g2_dlhq_1, 150 °C)
   * - slow_1p08V_125C
     - spline 132
     - +0.18% (sg13g2_dlhq_1, 40 °C)
     - +2.42% (sg13g2_dlhq_1, 150 °C)
   * - slow_1p35V_125C
     - spline 132
     - +0.23% (sg13g2_sdfbbp_1, 115 °C)
     - -2.95% (sg13g2_sdfbbp_1, 150 °C)
   * - fast_1p32V_m40C
     - spline 125, cubic 7
     - -0.99% (sg13g2_sdfbbp_1, -30 °C)
     - -4.28% (sg13g2_sdfbbp_1, -55 °C)
   * - fast_1p65V_m40C
     - spline 132
     - +0.15% (sg13g2_sdfbbp_1, -30 °C)
     - +2.34% (sg13g2_slgcp_1, 150 °C)

The extrapolated points are given per temperature below, as the worst error of
the fit's extension over every state of the corner, (fit − direct) / direct.
They are not gated, because the gate covers -40 to 125 °C only, but a state
without a direct number at one of them fails the fit stage. The figures come
from ``cutoff-leakage-audit --jobs 2 fit`` on 2026-12-20 over the same 792
states at the six corners.

.. list-table::
   :header-rows: 1

   * - corner
     - -55 °C
     - 140 °C
     - 150 °C
   * - typ_1p20V_25C
     - -2.33% (sg13g2_slgcp_1)
     - +1.62% (sg13g2_dlhq_1)
     - +3.60% (sg13g2_dlhq_1)
   * - typ_1p50V_25C
     - -0.37% (sg13g2_sdfbbp_1)
     - +0.87% (sg13g2_dlhq_1)
     - +1.99% (sg13g2_dlhq_1)
   * - slow_1p08V_125C
     - +0.42% (sg13g2_sdfbbp_1)
     - +1.05% (sg13g2_dlhq_1)
     - +2.42% (sg13g2_dlhq_1)
   * - slow_1p35V_125C
     - +0.60% (sg13g2_slgcp_1)
     - -1.58% (sg13g2_sdfbbp_1)
     - -2.95% (sg13g2_sdfbbp_1)
   * - fast_1p32V_m40C
     - -4.28% (sg13g2_sdfbbp_1)
     - -1.90% (sg13g2_sdfbbp_1)
     - +3.43% (sg13g2_dlhq_1)
   * - fast_1p65V_m40C
     - -1.42% (sg13g2_sdfbbp_1)
     - +1.04% (sg13g2_slgcp_1)
     - +2.34% (sg13g2_slgcp_1)

The error grows quickly past 150 °C, so a block whose operating point or
tangent lies there is measured directly (section 10).

The per-kelvin coefficient β = d ln P / dT is reported for every state at 25,
85 and 125 °C, with the single-exponential slope between 25 and 125 °C. The
kit's cells lie below the 0.05 to 0.07 per kelvin of "Leakage Power and the
Electrothermal Feedback Loop" (section The loop, written as an equation) at
every corner: no state reaches 0.05 per kelvin. The ranges over all states of
the six cells in the same run are given below.

.. list-table::
   :header-rows: 1

   * - corner
     - β at 125 °C (per K)
     - slope 25 to 125 °C (per K)
   * - typ_1p20V_25C
     - 0.0354 to 0.0365
     - 0.0347 to 0.0375
   * - typ_1p50V_25C
     - 0.0334 to 0.0347
     - 0.0283 to 0.0318
   * - slow_1p08V_125C
     - 0.0446 to 0.0494
     - 0.0369 to 0.0429
   * - slow_1p35V_125C
     - 0.0423 to 0.0474
     - 0.0294 to 0.0349
   * - fast_1p32V_m40C
     - 0.0281 to 0.0304
     - 0.0310 to 0.0326
   * - fast_1p65V_m40C
     - 0.0280 to 0.0289
     - 0.0255 to 0.0285

β is checked once against a second simulation in every fit run: operating
points of the reset state of sg13g2_dfrbp_1 at slow_1p08V_125C 0.5 K either side
of 25 °C and 125 °C give finite-difference slopes of 0.01899 and 0.04781 per
kelvin, against 0.01914 and 0.04789 from the fit (+0.79% and +0.18%; the limit
is 5%).

Each shipped corner is placed by its level offset, the median over its 66 placed
groups of ln(shipped / measured) at the corner's own temperature. A corner is
flagged where the offset exceeds 2% and three times its interquartile
half-range. The apparent temperature, at which the fits put the measured groups
level with the shipped values, and the kelvin that the offset is worth are
given beside it; a group whose shipped value lies outside the fit's range has
no apparent temperature. The same run gives the figures below. The finding
claims no cause, because a model or netlist difference moves the level too.

.. list-table::
   :header-rows: 1

   * - corner
     - level offset (interquartile range)
     - apparent temperature
     - offset worth
     - finding
   * - typ_1p20V_25C
     - +6.85% (+6.41% to +7.43%)
     - 27.2 °C
     - +2.19 K
     - flagged
   * - typ_1p50V_25C
     - +3.71% (+3.39% to +4.07%)
     - 26.8 °C
     - +1.86 K
     - flagged
   * - slow_1p08V_125C
     - +1.11% (+1.05% to +1.21%)
     - above the fit's range for 62 of 66 groups
     - +0.24 K
     - not flagged
   * - slow_1p35V_125C
     - +1.09% (+1.04% to +1.21%)
     - above the fit's range for 62 of 66 groups
     - +0.24 K
     - not flagged
   * - fast_1p32V_m40C
     - +3.98% (+3.57% to +4.39%)
     - -37.5 °C
     - +2.51 K
     - flagged
   * - fast_1p65V_m40C
     - +1.50% (+1.23% to +1.68%)
     - -38.7 °C
     - +1.29 K
     - not flagged

The fit of all 792 states took 3.1 s and the whole fit stage, with the corner
placement, the second simulation, the reports and 36 plots, 9.9 s on six
workers in the same run. ``build/report/fit.md`` holds every table per cell,
``fit.csv`` every state, and ``plots/`` a plot of ln P against T per cell and
corner.

10. Thermal solver
==================

A block file (``blocks/*.toml``) gives the ambient temperature Ta, the thermal
resistance θ, the dynamic power Pdyn, the model section and supply of its
leakage, and its cells with their counts and state weighting. Pleak(T) is the
weighted sum of the fitted per-state leakage over the whole temperature range,
continued beyond -40 to 125 °C with the local exponential slope at the nearer
end. The solver finds the lowest root of g(T) = Ta + θ(Pdyn + Pleak(T)) − T by
bracketing with fixed counts. Where g is still above zero at the tangent
temperature, where θ·dPleak/dT = 1, the block runs away; this test is exact
because g is convex, and the solver refuses a Pleak whose slope falls between
its samples. The critical thermal resistance θc is the least θ at which the
block runs away with its Ta and Pdyn, found by bisection on that test.

The weightings are given below.

.. list-table::
   :header-rows: 1

   * - weighting
     - states weighted
   * - ``equal``
     - every reachable state alike
   * - ``worst``, ``best``
     - the audit's highest and lowest state at the block's corner temperature
   * - ``park``
     - the audit's parking vector, its stored values weighted evenly
   * - ``states``
     - explicit probabilities by state label, summing to 1
   * - ``pins``
     - independent input-pin probabilities; the stored value has a probability of its own only under a vector where the cell holds, and elsewhere the vector's whole weight goes to its one state

The solver reproduces the two figures of "Leakage Power and the Electrothermal
Feedback Loop" (section The loop, written as an equation) in block inputs: with
Pleak = P0·exp(β(T − Ta)), β = 0.06 per kelvin, P0 = 1 W and no dynamic power, θc
is 6.1313 K/W = 1/(e·β·P0); at 0.9999·θc the block is stable with 16.43 K of
self-heating and a margin of 0.986, and at 1.0001·θc it runs away. A constant
5 W at 0.2 K/W gives 1 K (``tests/test_thermal.py``).

The two committed blocks are described in their files with the reasons for
their figures. ``cutoff-leakage-audit run --publish`` on 2026-12-20 solved them
as given below.

.. list-table::
   :header-rows: 1

   * - block
     - Ta, θ, Pdyn
     - operating point
     - Pleak, θ·Pleak
     - margin
     - θc
   * - die_registers_ff (10\ :sup:`6` sg13g2_dfrbp_1, mos_ff 1.65 V, pin probabilities)
     - 70 °C, 15 K/W, 2 W
     - 101.652 °C
     - 110.1 mW, 1.652 K
     - 0.0474
     - 36.41 K/W
   * - regfile_1k, equal (1024 sg13g2_dfrbp_1 and 32 sg13g2_slgcp_1, mos_ss 1.08 V)
     - 85 °C, 30 K/W, 2 mW
     - 85.060 °C
     - 422.5 nW, 1.27e-5 K
     - 5.8e-7
     - 6.09e4 K/W
   * - regfile_1k, worst
     - as above
     - 85.060 °C
     - 522.0 nW, 1.57e-5 K
     - 7.2e-7
     - 6.01e4 K/W
   * - regfile_1k, best
     - as above
     - 85.060 °C
     - 347.4 nW, 1.04e-5 K
     - 4.7e-7
     - 6.22e4 K/W
   * - regfile_1k, park
     - as above
     - 85.060 °C
     - 423.0 nW, 1.27e-5 K
     - 5.8e-7
     - 6.14e4 K/W

The die block leaks 2.48 times more at its operating point than at its 70 °C
ambient, and 22 times more than at -40 °C, the temperature of the cold corners;
an estimate made there leaves that factor out. Its margin is 0.047, and it runs
away above 36.4 K/W. The register file is far from runaway: its own leakage
heats it by about 13 µK, and its θc of about 6·10\ :sup:`4` K/W is set mostly by
the dynamic power, which at that θ alone raises it by over 100 K. The tangent
temperatures of both blocks lie above 125 °C and are flagged as extrapolated in
``build/report/thermal.md``.

Where a block's operating point or tangent on the fit lies above 125 °C, its
figures are solved again on direct runs. The states that the block weights are
measured at its corner every 10 K from 130 °C to at least 50 K past the tangent
at θc on the fit, and past the operating point where that lies above 125 °C, at
most 40 temperatures, in one leakage session per cell with the models loaded
once. Above 125 °C Pleak is the weighted sum of those runs, with ln Pleak
linear in T between the measured temperatures and the fit's value at 125 °C as
the first point. At and below 125 °C the fit is kept. θc, the operating point
and both tangents are solved with the same runaway test.

The list is not stretched to the tangent at the block's own θ. Well below θc
that tangent lies far higher (about 160 K above the tangent at θc for the
register file), where a cell's states need not hold and the figure decides
nothing about θc. Where it lies past the last direct run it has no direct figure, and the report gives the
fit's value marked as extrapolated beyond the direct runs. A point without a
held number inside the list, or an operating point or tangent at θc past the
last direct run, fails that block's direct figures by name and the
``thermal`` command with them.

``cutoff-leakage-audit --jobs 2 thermal`` on 2026-12-20 measured both
committed blocks directly. The die block at fast_1p65V_m40C (mos_ff, 1.65 V)
is measured over 11 temperatures from 130 to 230 °C, which reaches 50 K past
its tangent at θc. Its tangent at θ lies within the list and keeps its direct
figure. The
figures are given below.

.. list-table::
   :header-rows: 1

   * - die_registers_ff
     - on the fit
     - on direct runs
   * - θc
     - 36.41 K/W
     - 37.27 K/W
   * - tangent at θc
     - 178.01 °C
     - 182.90 °C
   * - tangent at θ = 15 K/W
     - 209.22 °C
     - 219.33 °C
   * - Pleak at 178.01 °C
     - 966.5 mW
     - 905.5 mW
   * - Pleak at 209.22 °C
     - 2.346 W
     - 2.030 W
   * - operating point
     - 101.652 °C
     - 101.652 °C

On the direct runs θc is 0.86 K/W (2.4%) higher. The fit's extension
overstates Pleak by 6.7% at its tangent at θc and by 15.6% at its tangent at
θ, although its worst state at 150 °C is only 2.3% high at this corner,
because the slope of ln P falls above 125 °C and the extension keeps the slope
of 125 °C. The operating point lies below 125 °C and does not change.

The register file at slow_1p08V_125C (mos_ss, 1.08 V) is measured over 17
temperatures from 130 to 290 °C, 50 K past the highest of its tangents at θc on
the fit (230.43 °C, best weighting). Every state held at every temperature.
The same run gave the figures below.

.. list-table::
   :header-rows: 1

   * - regfile_1k
     - θc on the fit
     - θc on direct runs
     - difference
     - tangent at θc, fit / direct
     - Pleak at the fit's tangent, fit / direct
   * - equal
     - 6.087e4 K/W
     - 6.438e4 K/W
     - +3516 K/W (+5.78%)
     - 227.96 / 239.28 °C
     - 348.7 / 253.8 µW
   * - worst
     - 6.013e4 K/W
     - 6.370e4 K/W
     - +3573 K/W (+5.94%)
     - 226.98 / 238.37 °C
     - 361.2 / 262.2 µW
   * - best
     - 6.220e4 K/W
     - 6.574e4 K/W
     - +3536 K/W (+5.69%)
     - 230.43 / 242.30 °C
     - 338.2 / 246.0 µW
   * - park
     - 6.138e4 K/W
     - 6.498e4 K/W
     - +3600 K/W (+5.87%)
     - 229.17 / 241.21 °C
     - 348.8 / 252.8 µW

On the direct runs θc is 5.7 to 5.9% higher under every weighting, because
the fit's extension overstates Pleak by 37 to 38% at its tangent at θc, more
than 100 K past the fit's range. The tangent at θ = 30 K/W lies at 389 to
392 °C on the fit, past the list, so it has no direct figure and is reported
only as the fit's extrapolated value. The block is stable at θ on the direct
runs, since θ lies far below the direct θc, and its operating point of
85.060 °C lies below 125 °C and does not change.

11. Delay and slew tables
=========================

The written library carries a ``timing`` group for every output arc that the
kit's Liberty lists for the flip-flops sg13g2_dfrbp_1, sg13g2_dfrbpq_2 and
sg13g2_sdfbbp_1, the latches sg13g2_dlhq_1 and sg13g2_dllrq_1 and the clock gate
sg13g2_slgcp_1 at slow_1p08V_125C, with Liberty's own timing types (``rising_edge``,
``falling_edge``, ``combinational``, ``clear``, ``preset``), the kit's ``when``
and ``sdf_cond`` on the scan arcs of sg13g2_sdfbbp_1, and ``timing_sense`` as the
measured edges give it. Each arc has ``cell_rise``, ``cell_fall``,
``rise_transition`` and ``fall_transition`` as its edges allow, on the kit's
``TIMING_DELAY_7x7ds1`` index read from its header, and every output has
``max_capacitance``, the largest load measured (300 fF).

A latch has a transparent arc from D (``combinational``, ``positive_unate``),
whose side states are the held states with the latch open, and an enable arc
from the opening edge (``rising_edge`` of GATE on sg13g2_dlhq_1, ``falling_edge``
of GATE_N on sg13g2_dllrq_1, ``non_unate``), whose side states are those in which
that edge moves Q. The kit lists Q of sg13g2_dllrq_1 rising as RESET_B rises,
with the latch open and D high, as a ``preset`` arc. A preset arc asserts the
output through a preset pin, and the cell's ``latch`` group has none: RESET_B
rising releases its clear, and with GATE_N low Q is D and RESET_B. The arc is
therefore written as ``combinational_rise``, ``positive_unate``, beside the
``clear`` arc of RESET_B falling. The rule is general: a ``clear`` or ``preset``
arc is written under the kit's type only where its edge asserts the clear or
preset of the cell's logic group, which holds for every asynchronous arc of the
flip-flops. Such an arc is timed with every other asynchronous control released:
on sg13g2_sdfbbp_1, SET_B falling while RESET_B is held low moves Q and Q_N to
the levels that ``clear_preset_var1`` and ``clear_preset_var2`` name, which is
the overlap of the two controls and not the preset arc, so those 16 side states
of each SET_B arc are not timed. Kept in, they set the table at
fast_1p32V_m40C, where they are the slowest (SET_B to Q_N fall at 1.263 ns and
23.4 fF: 326.65 ps with CLK high and RESET_B low, against 300.19 ps with RESET_B
high), and the command's arcs check, which times the arc with RESET_B high,
failed it by 8.8% in delay and 23.5% in slew (``signoff run -v
signoff/seq_library.toml``, 2026-12-21; section 19).

The clock gate has one arc, CLK to GCLK, written as the kit lists it
(``combinational``, ``positive_unate``, no ``when``). Its side states are the
held states with the gate enabled: CLK low with GATE or SCE high (three) for
GCLK rising, and CLK high with the latch holding a 1 (four) for GCLK falling.
The table holds the slowest of them at every point, so no ``when`` over the
stored enable is needed.

The conventions are those under which the sign-off command simulates again. The
input is a straight ramp whose 20 to 80% time is the index slew, every output is
loaded alike with the index capacitance, and delays and slews use the kit's
thresholds (50%; 20 and 80%). A side state of an arc edge is a static state of
the cell from which the related pin's edge moves the output that way; the state
after the edge is found by switch-level propagation and must itself be a static
state. The held state is set at time zero by ``.ic`` on the storage nodes and the
outputs. The delay table holds, at every point, the slowest side state that the
arc's ``when`` allows, and the slew table the largest slew of those side states.
At the centre of every cell of every table (off the grid in both axes, the last
intervals too) and at the midpoint of every grid edge (off the grid in one axis,
on a grid line of the other), every side state is run directly; the table must
lie within 5% or 2 ps of the slowest delay there, and within 5% or 2 ps of the
side states' range of slews. Centres alone are not enough, because a bend along
one grid line shows its whole error on that line and half of it, or none, at the
centres on either side. A missed edge midpoint adds its coordinate on the one
axis in which it lies off the grid. A missed centre adds its coordinate on the
axis whose edge midpoint on the cell's lower grid line misses, or on both where
neither does,
for at most two rounds. The whole population is held against the table again
after every round. A side state without a run at an unseen point fails its arc
by name. The maximum time step grows with the
load from 4.3 ps at 1 fF, because the measure interpolates linearly and a 25 ps
edge needs steps of about 5 ps, and is capped at 15 ps for the energy that the
same runs carry (section 13.1). The committed tables were made at a cap of 30 ps.

The tables of a run from an empty cache, ``cutoff-leakage-audit --cells
sg13g2_dfrbp_1,sg13g2_dfrbpq_2,sg13g2_sdfbbp_1 --corners slow_1p08V_125C --jobs
4 timing`` on 2026-12-20, are summarised below. They equal those of the
committed library. The worst centre of a cell is the one whose error is the
largest share of its limit, over every arc, edge and cell centre, for delay and
slew apart. That run picked it by the largest error alone, so the column comes
from the same command run again on 2026-12-20 with ``--jobs 2`` and every
session cached (slow_1p08V_125C). The SET_B arcs of sg13g2_sdfbbp_1 were
characterised again with their side states of RESET_B high
(``cutoff-leakage-audit --jobs 3 --cells sg13g2_sdfbbp_1 --corners
slow_1p08V_125C,fast_1p32V_m40C,typ_1p20V_25C timing --related SET_B``,
2026-12-21); their row gives that run's figures, and every table equals the
committed library's.

.. list-table::
   :header-rows: 1

   * - cell
     - arcs
     - side states per edge
     - points added
     - worst centre error against its limit
     - transients
     - ngspice CPU
   * - sg13g2_dfrbp_1
     - 4
     - 1 per CLK edge, 4 for RESET_B
     - 2 loads on CLK to Q_N fall (2.8 and 12.2 fF)
     - delay 16.6 ps of 21.2 ps (RESET_B to Q_N rise at 57.6 ps and 12.2 fF), slew 3.90 ps of 4.53 ps (CLK to Q rise at 1.885 ns and 12.2 fF)
     - 554
     - 189.9 s
   * - sg13g2_dfrbpq_2
     - 2
     - 1 per CLK edge, 4 for RESET_B
     - none
     - delay 9.1 ps of 26.0 ps (CLK to Q fall at 951.9 ps and 12.2 fF), slew 1.54 ps of 2.83 ps (CLK to Q rise at 1.885 ns and 12.2 fF)
     - 510
     - 152.6 s
   * - sg13g2_sdfbbp_1
     - 8
     - 4 per CLK edge (2 with SCE), 16 for RESET_B, 16 for SET_B (RESET_B high)
     - 1 slew and 1 load on SET_B to Q rise; 2 slews and 1 load on both CLK to Q_N fall arcs; 1 slew and 1 load on SET_B to Q_N fall
     - delay 15.99 ps of 23.15 ps (SET_B to Q_N fall at 951.9 ps and 6.6 fF), slew 3.49 ps of 4.06 ps (CLK to Q_N fall at 251.7 ps and 6.6 fF, with and without ``when SCE``)
     - 6280, and 576 for the SET_B arcs again
     - 3209.6 s, and 303.1 s

The latches' tables come from ``cutoff-leakage-audit --build /tmp/cla/lc --cells
sg13g2_dlhq_1,sg13g2_dllrq_1 --corners slow_1p08V_125C --jobs 3 timing`` from an
empty cache on 2026-12-21 (three workers sharing the machine with other runs),
and equal those of the committed library. They are summarised below in the same
terms. No latch table gained a point.

.. list-table::
   :header-rows: 1

   * - cell
     - arcs
     - side states per edge
     - points added
     - worst centre error against its limit
     - transients
     - ngspice CPU
   * - sg13g2_dlhq_1
     - 2
     - 1 per edge
     - none
     - delay 10.49 ps of 30.24 ps (GATE to Q fall at 1.885 ns and 12.2 fF), slew 2.61 ps of 4.50 ps (GATE to Q rise at 1.885 ns and 12.2 fF)
     - 340
     - 57.8 s
   * - sg13g2_dllrq_1
     - 4
     - 1 per edge, 3 for RESET_B falling
     - none
     - delay 26.65 ps of 27.67 ps (RESET_B to Q fall at 1.885 ns and 12.2 fF), slew 2.34 ps of 4.78 ps (RESET_B to Q rise at 251.7 ps and 12.2 fF)
     - 680
     - 137.5 s

The clock gate's table comes from ``cutoff-leakage-audit --jobs 6 --cells
sg13g2_slgcp_1 --corners slow_1p08V_125C timing`` on 2026-12-21 and equals that
of the committed library. It is summarised below in the same terms; the fall
tables gained a slew point (485.1 ps) and a load point (12.2 fF), where GCLK's
fall bends at light loads.

.. list-table::
   :header-rows: 1

   * - cell
     - arcs
     - side states per edge
     - points added
     - worst centre error against its limit
     - transients
     - ngspice CPU
   * - sg13g2_slgcp_1
     - 1
     - 3 rising, 4 falling
     - 1 slew and 1 load on CLK to GCLK fall (485.1 ps, 12.2 fF)
     - delay 23.68 ps of 27.08 ps (CLK to GCLK rise at 1.885 ns and 12.2 fF), slew 2.42 ps of 4.99 ps (CLK to GCLK rise at 485.1 ps and 12.2 fF)
     - 747
     - 114.8 s

Points were added where a centre missed: at small loads, where the output slew
of Q_N falling bends between 1 fF and 23.4 fF, and in the widest slew interval,
1.263 to 2.5074 ns, on the scan flip-flop's Q_N. Every side state came within 3%
of the slowest at one of the nine ranking points, so none was dropped from the
grid. The CI sample characterises sg13g2_dfrbp_1 and sg13g2_dlhq_1 afresh in
every run; the other four timed cells are characterised by the full run and
judged again by the command in CI.

The command judged the committed library on 2026-12-21 (``signoff run -v
signoff/seq_library.toml``): every delay and slew item passed, each at one grid
point, one point between the grid points and the sharp bends, within 5% or
2 ps. Its median error against the kit's own tables at slow_1p08V_125C was
1.71% over 3346 entries (limit 25% for the plain netlists); section 15 gives it
per cell, 1.29% for sg13g2_dlhq_1 and 1.30% for sg13g2_dllrq_1, and section 19
at the other written corners.
The doubled-length fault, with L of XP16 doubled in the netlist copy of
sg13g2_dfrbp_1 and its CLK arcs characterised again (231 transients, 75 s on one
core, by ``sh tests/faults/double_length.sh`` in a copy of the project and its
build on 2026-12-20), is caught by the command's arcs check: CLK to Q rise at 18.6 ps and 108 fF
reads 1212 ps in the table against 750.4 ps in the command's own run.

12. Constraints and pulse widths
================================

The written library carries every constraint that the kit's Liberty lists for
sg13g2_dfrbp_1, sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dlhq_1 and
sg13g2_dllrq_1 at slow_1p08V_125C, with Liberty's own timing types. On the
flip-flops these are ``setup_rising`` and ``hold_rising`` of D (and of SCD and
SCE on the scan flip-flop) against CLK, ``recovery_rising`` and
``removal_rising`` of RESET_B and SET_B against CLK, and ``min_pulse_width`` of
CLK (``rise_constraint`` for the high pulse, ``fall_constraint`` for the low
one) and of the asynchronous pins. On the latches they are taken against the
closing edge: ``setup_falling`` and ``hold_falling`` of D against GATE and the
pulse width of GATE high on sg13g2_dlhq_1, and on sg13g2_dllrq_1
``setup_rising`` and ``hold_rising`` of D and ``recovery_rising`` and
``removal_rising`` of RESET_B against GATE_N, with the pulse widths of GATE_N
low and RESET_B low. The clock gate carries ``setup_rising`` and
``hold_rising`` of GATE and SCE against CLK and the pulse widths of CLK high and
low, and the scan flip-flop also ``non_seq_setup_rising`` and
``non_seq_hold_rising`` of SET_B against RESET_B. The two-axis tables start from
the kit's ``CONSTRAINT_4x4`` index, whose ``variable_1`` must be the constrained
pin's slew and ``variable_2`` the related pin's, and the pulse widths from
``mpw_CONSTRAINT_4x4`` (18.6 ps to 2.5074 ns).

A constraint is the least time between the 50% points of the two edges at which
the cell stores the right value and the delay of every output that the right
order moves, taken from the launching edge, stays within 10% of its delay in a
reference run with the other edge far away. The stored value is read once a
clock-to-output time (1.1 times the reference delay) has passed after the last
edge as well, because a cell disturbed at the margin can fall back late. An
output that must not move (the removal trial, and a latch's hold) must stay on
its side of 50% of VDD through the whole run. The latches use this criterion
unchanged. The launching edge is whichever edge moves Q in the right order: D
while the latch is open (setup), the opening edge (the pulse width of the
enable), or RESET_B's release with the latch open and D high (recovery of
sg13g2_dllrq_1). Each edge is a straight ramp whose 20 to 80% time is the index slew; where the two
ramps of a narrow pulse overlap, the lines meet at a peak below the rail. Every
output carries 1 fF and the maximum time step is 10 ps. Side states are the held
states from which the two edges in the demanded order reach a held state and
the reverse order stores otherwise. Each trial starts from its held state set
by ``.ic`` on the storage nodes and the outputs, as in section 11, so a node
that floats in that state starts at its DC level. A trial that starts where a
clocking transient leaves such a node can need more than the table, beyond its
bound at some points. For setup, recovery and the pulse widths the right order
must move an output; for hold and removal, side states that move one are used
where there are any. Every side state is searched at the
second point of each index, and the one with the largest value there, the top
one, is searched at every grid point. Every other side state gets one trial at
exactly the table's value at every grid point, which it must pass. One that
fails is searched at that point alone, from the value it failed at, the table
takes the larger value, and the others are tried again at it, until every point
is settled; a table still unsettled after as many rounds as it has side states
fails by name. Because the pass region of a trial is one interval, a side state
that passes at the table's value needs no more than it, so the table is the
largest over all side states at every grid point, at the cost of one transient
per further side state instead of a search.

Each search places a window from the results found before (the first point of
a table from the two ramps' length), runs both ends first, and widens an end
that does not hold four-fold at most three times; a window that still does not
hold is an error that names the table and point. Each trial gives a measure for
every output beside its verdict: the delay push-out against 10% of the reference
delay for an output that the launching edge moves, and the excursion toward the
other rail against half the swing for one that must not move. Between a
passing trial and one that failed a limit alone, the next trial is placed where
the binding output's measure interpolates to its limit, on a line in the
logarithm of the measure, because near the limit it falls about exponentially
with the time between the edges, and a quarter of the 0.5 ps resolution past
that point away from the end that moved last, so that the interval closes from
both sides. A search ends when the interval is 0.5 ps wide, with at most 24
steps. One ngspice process per side state and table loads the models once and
runs its references and trials in pipe mode. Trials from the same held state
change only the input sources, because a reset costs about a third of a short
transient.

A trial that stores the wrong value has no output measure, so each storage node
of the cell gives one of its own. The time at which the node first crosses
mid-rail after the first ramp starts is measured in the trial, and the node is
read 0.3, 0.6 and 1.2 ns later in the same transient, as far as the run lasts.
Its level is the distance from the rail at which the right order leaves it, as
a share of VDD. Near the boundary the storage loop has not resolved at the first
read, and the level passes through mid-rail about linearly with the time between
the edges. The trials below show this for the hold of D falling on
sg13g2_dlhq_1 at 18.6 ps slews of both pins (slow_1p08V_125C), with x the time
from the fall of GATE to the fall of D, where qint must stay high. A trial that
passes reads no level where the node never crossed mid-rail.

.. list-table::
   :header-rows: 1

   * - x (ps)
     - verdict
     - level of qint at 0.3, 0.6 and 1.2 ns
   * - −65.0
     - wrong value
     - 0.922, 0.999, 1.000
   * - −62.0
     - wrong value
     - 0.658, 0.999, 1.000
   * - −61.0
     - wrong value
     - 0.558, 0.994, 1.000
   * - −60.5
     - wrong value
     - 0.516, 0.840, 1.000
   * - −60.3
     - wrong value
     - 0.500, 0.524, 0.999
   * - −60.2
     - pass
     - 0.492, 0.416, 0.001
   * - −60.0
     - pass
     - 0.476, 0.169, 0.001
   * - −59.0
     - pass
     - 0.392, 0.018, 0.000
   * - −55.0
     - pass
     - 0.117, 0.003, 0.000
   * - −40.0
     - pass
     - no crossing

Between a pass and a trial that stored the wrong value, the next trial is
placed where a node's level interpolates to mid-rail, at the first read where
the node lies on the wrong side at the failing end and on the right side at the
passing end, and more than 5% of VDD from either rail at both ends where a read
is. The node that gives the largest time governs. The level at the boundary lies
up to a few hundredths of VDD off mid-rail, so where no read lies across
mid-rail the first read is extrapolated, and a point less than 1 ps outside the
interval, or closer than 0.375 ps to an end, is placed 0.375 ps inside that end,
where one trial can close the interval. The interval is halved where no measure
gives a point (an output that did not move, the clock gate's pulse), where the
interpolation lands outside the interval, and after two steps that moved the
same end. The levels only place trials, and a trial that stored the wrong value
fails as before. A setup keeps the push-out, because its storage node has
settled on the right rail where the push-out reaches 10% (0.007 of VDD at
74.0 ps, 1.21 ps late, in the setup of D falling at the same slews).

The constraint interpolation gate is applied at the centre of every cell of
every table (off the grid in both axes, the last interval too) and at the
midpoint of every grid edge (off the grid in one axis, on a grid line of the
other); a pulse width's one index has only its interval midpoints. At the
centre of the first cell, where the tables bend most, the top side state is
searched, every other side state is tried at that direct value and searched
where it fails, and the largest is the direct value, because two side states
can cross inside the first cell. At the other points the bound is confirmed on
the written table. With v the table's interpolation there, the ends of the
confirmation are the least and greatest direct values that v meets within their
bound of 5% or 2 ps, whichever is larger, with no floor (v/1.05 and v/0.95 where
5% governs for a positive v). Every side state must hold at the upper end, and
at the lower end the top side state is run, then the others in rank order, until
one fails. Only one side state has to fail, because the table holds the largest
and a lower side state may pass below it. A missed edge midpoint splits the one
axis in which it lies off the grid. Where a centre misses, the verdicts at the two
edge midpoints of its own cell on the lower grid lines, judged in the same way,
decide which interval is split. The new grid points are searched and settled and the new unseen points
gated in turn, for at most six rounds. An entry that a split puts on the grid is
dropped, and a value already on the index is not inserted again. A confirmed
point whose table value moved by more than 0.1 ps after its gate is gated again
in the next round, and a point still ungated after the last round fails its
table by name. A gate run that fails leaves out
its own table only. A table that still misses leaves its check out of the
library. The check must then stand in ``signoff/pending`` under the key
``cla:left_out:CELL/PIN/TIMING_TYPE/RELATED_PIN`` with its measured error, or
the run fails; a row under that key for a cell that the run characterised and
wrote fails the run too, so that a mended check does not stay listed.

The constraint tables of all six cells were characterised from an empty
constraint cache by ``cutoff-leakage-audit --jobs 6 --corners slow_1p08V_125C
constraints`` on 2026-12-21 (six workers on a machine loaded with eight to nine
processes), and published by ``cutoff-leakage-audit --jobs 6 run --publish`` on
the same day. They are the tables of the committed library. The table below
gives each cell's cost beside that of the committed runs before the change
(the runs named in the earlier edition of this section: 2026-12-20 for the
flip-flops, 2026-12-21 for the latches, the clock gate and the non-sequential
checks). A point run is a search, or a single trial or bound run at a point
whose value is known; the earlier method counted both as searches. The CPU
figures vary with the machine's load, the transients do not.

.. list-table::
   :header-rows: 1

   * - cell
     - timing groups (tables)
     - points run before, now (searched, single)
     - transients before, now
     - ngspice CPU before, now
     - worst unseen error against its limit
     - tables that gained points
   * - sg13g2_dfrbp_1
     - 6 (9)
     - 481; 452 (220, 232)
     - 3031; 2181
     - 1035.0 s; 869.9 s
     - 1.97 ps of 2.00 ps (hold of D falling)
     - 7 of 9 (hold of D falling to 9 x 8)
   * - sg13g2_dfrbpq_2
     - 6 (9)
     - 478; 475 (229, 246)
     - 3005; 2235
     - 930.9 s; 822.5 s
     - 9.53 ps of 10.42 ps (removal of RESET_B)
     - 8 of 9 (hold of D falling to 9 x 8)
   * - sg13g2_sdfbbp_1, all 15 timing groups
     - 15 (22)
     - 8504; 10541 (1585, 8956)
     - 47509; 24152
     - 22145.0 s; 14098.0 s
     - 2.74 ps of 2.80 ps (recovery of SET_B)
     - 17 of 22 (hold of D falling to 9 x 12)
   * - sg13g2_dlhq_1
     - 3 (5)
     - 607; 581 (241, 340)
     - 2986; 2647
     - 502.0 s; 543.9 s
     - 6.96 ps of 8.19 ps (hold of D rising)
     - 4 of 5 (setup of D falling to 9 x 11)
   * - sg13g2_dllrq_1
     - 6 (8)
     - 845; 814 (348, 466)
     - 4364; 3699
     - 816.2 s; 847.8 s
     - 7.25 ps of 8.01 ps (hold of D falling)
     - 6 of 8 (setup of D rising to 8 x 11)
   * - sg13g2_slgcp_1
     - 5 (10)
     - 842; 845 (371, 474)
     - 4689; 4141
     - 1486.4 s; 1529.7 s
     - 6.50 ps of 6.97 ps (setup of SCE falling)
     - 8 of 10 (setup of GATE falling to 8 x 9)

The constraints of the six cells took 39055 transients against 65584 before.
The flip-flops gain most, because their searches end in a late output, where the
push-out places the next trial, and sg13g2_sdfbbp_1 gains from trying 14 or 15 of
its 16 side states once instead of searching them. The latches gain least:
every latch table has one side state but the pulse widths, and a latch's
searches mostly end at a wrong stored value, which is a bare fail and leaves
them at halving. The budgets of section 4 are met for sg13g2_dfrbp_1 (2181 of
2200 transients) and missed for the timing of sg13g2_dlhq_1 (3043 of 2500), the
constraints of sg13g2_sdfbbp_1 (24152 of 20000) and the timing of the six cells
(51855 of 40000); the three stand in ``signoff/pending`` with their counts. No
check was left out.

The storage levels were added after that run. The two sample cells were
characterised with and without them by ``cutoff-leakage-audit --build BUILD
--cells CELL --corners slow_1p08V_125C --jobs 2 constraints`` from an empty
build on 2026-12-21, and the results are given below. The points run are the
same in both runs, and the indices are equal. The search transients are those
of the tables whose searches end at a wrong stored value (both holds of the
latch, the removal of the flip-flop); every other table took the same count
within one transient. Without levels, 473 trials of the latch's searches stored
the wrong value, 66 left Q unmoved and 417 were late or disturbed, and 107 of its
241 searches ended at a wrong stored value. The CPU figures come from a machine
shared with other runs.

.. list-table::
   :header-rows: 1

   * - cell
     - points run (searched, single)
     - transients without, with levels
     - search transients of those tables
     - ngspice CPU without, with
     - largest change at a shared grid point
   * - sg13g2_dlhq_1
     - 581 (241, 340)
     - 2647; 2369
     - 1271; 993
     - 196.0 s; 187.2 s
     - 0.40 ps (hold of D falling at 889.7 and 1263.0 ps)
   * - sg13g2_dfrbp_1
     - 452 (220, 232)
     - 2181; 2155
     - 180; 155
     - 334.7 s; 339.3 s
     - 0.24 ps (removal of RESET_B at 18.6 and 1263.0 ps)

With the delay and input power counts of section 4 (340 and 56 transients), the
timing of sg13g2_dlhq_1 takes 2765 transients, which is still above its budget
of 2500.

The republished tables were held against the committed ones by
``cutoff-leakage-audit --corners slow_1p08V_125C compare OLD
liberty/cla_sg13g2_slow_1p08V_125C.lib``, with OLD the committed file before the
change, on 2026-12-21. Everything else in the two files is equal: delay and
slew tables, internal power, leakage and capacitance, with ``dont_use`` added
on sg13g2_sdfbbp_1 and sg13g2_slgcp_1. Of the 63 constraint tables 54 kept their
index, and every grid point the two share agrees within 0.5 ps but one: the
non-sequential setup of sg13g2_sdfbbp_1 at 18.6 ps and 2.5074 ns, 879.86 ps
before and 878.61 ps now. That point has the longest ramps of the index, where
the 10 ps maximum step moves the 10% point of the delay by about a picosecond,
so a trial 1.25 ps short of an earlier search can pass; the bound there is
44 ps. At the 130 points where one index has a point that the other lacks, the
other table's interpolation was held against the value there. The 17 points
below, in 7 tables, lie outside the bound. All but one lie on a grid line of
the table that misses them, between two cell centres, where the gate does not
ran then: a bend along a grid line shows fully there and is halved or lost at
the centres beside it. The gate of that run passed its own population in both
runs. Its population has since been widened to every grid-edge midpoint (review
row X1), and the test
``tests/test_gating.py::test_bend_along_a_grid_line_between_centres_is_caught``,
held until then as a listed miss, passes.

.. list-table::
   :header-rows: 1

   * - table
     - point (ps)
     - measured at the point
     - the other table
     - error against its limit
   * - sg13g2_dlhq_1, hold of D rising (``rise_constraint``), new table
     - 18.6, 143.0; 143.0, 1263.0; 143.0, 2507.4
     - −117.62; −128.79; −99.18 ps (earlier run)
     - −126.87; −121.90; −92.55 ps
     - 9.25 of 5.88; 6.88 of 6.44; 6.63 of 4.96 ps
   * - sg13g2_dllrq_1, setup of D falling (``fall_constraint``), new table
     - 18.6, 267.5; 267.5, 18.6; 267.5, 516.4; 516.4, 267.5
     - 125.87; 238.70; 220.68; 263.01 ps (earlier run)
     - 144.08; 220.08; 203.74; 279.74 ps
     - 18.21 of 6.29; 18.63 of 11.94; 16.93 of 11.03; 16.73 of 13.15 ps
   * - sg13g2_sdfbbp_1, setup of D falling, earlier table
     - 18.6, 889.7
     - 36.89 ps (new run)
     - 45.73 ps
     - 8.83 of 2.00 ps
   * - sg13g2_sdfbbp_1, recovery of RESET_B, earlier table
     - 703.0, 1885.2; 703.0, 2507.4
     - 31.57; −18.06 ps (new run)
     - 28.42; −21.23 ps
     - 3.15 of 2.00; 3.16 of 2.00 ps
   * - sg13g2_sdfbbp_1, recovery of SET_B, new table
     - 18.6, 143.0; 143.0, 267.5; 267.5, 143.0; 267.5, 391.9
     - 7.02; 6.35; 99.34; 9.11 ps (earlier run)
     - 12.54; 3.29; 105.14; 12.05 ps
     - 5.51 of 2.00; 3.06 of 2.00; 5.80 of 4.97; 2.95 of 2.00 ps
   * - sg13g2_sdfbbp_1, removal of SET_B, earlier table
     - 1263.0, 703.0; 1885.2, 703.0; 2196.3, 703.0
     - 32.38; −20.80; −44.45 ps (new run)
     - 29.65; −23.60; −46.77 ps
     - 2.72 of 2.00; 2.80 of 2.00; 2.32 of 2.22 ps

Points were added mostly in the first interval of the kit's index (18.6 to
516.4 ps), where a constraint bends, and on the hold and the asynchronous
recovery and removal of the scan flip-flop at large slews, where the delay
pushed out by a late edge changes slowly with the edge's time, so that the
10% point moves far for a small change of shape. The latches' tables bend most
where D and the enable both switch fast, and their hold and setup of D pass
through zero inside the index, where the bound is 2 ps. The removal of SET_B
and RESET_B on the scan flip-flop has the most grid points where a side state
other than the top one was searched (41 and 24), because its four side states
lie within a picosecond of each other there.

The clock gate is judged on the clock pulse that the rise of CLK starts, because
a trial that stores the right enable can still pass a runt GCLK pulse, and a
register clocked by it can store falsely. Every setup and hold trial carries a
CLK pulse of a fixed high time, the CLK's full ramp plus 0.5 ns between the 50%
points, whose fall is part of the trial; the low pulse width gains the same fall
after its rise, and the high pulse width is its own pulse. A cycle is enabled
where GCLK rises with CLK in the right order and disabled where it stays low,
and a side state is kept where the wrong order gives the other cycle. The
criterion is given below; it applies beside the flip-flops' (GCLK's rise within
10% of the reference delay, the right final value).

.. list-table::
   :header-rows: 1

   * - cycle
     - GCLK must
     - judged against
   * - enabled, setup and hold
     - rise above 90% of VDD and stay above it at least 90% as long as the reference pulse
     - a reference run from the held state before the CLK rise, with the enable far from the clock, the same slews and the same high time
   * - enabled, high pulse width
     - rise above 90% of VDD
     - the pulse alone, since the searched value is its own high time
   * - disabled
     - stay below 10% of VDD from the start of the CLK rise to the end of the run
     - the rail

The non-sequential checks follow the flip-flops' criterion. With both
asynchronous pins low Q is high, as the ``ff`` group's ``clear_preset_var1``
gives. The last released pin decides the stored value: in the setup's order
SET_B is released first, Q falls with the clear alone and must do so within 10%
of its reference delay, and RESET_B's release keeps it low; in the hold's order
RESET_B is released first and Q must stay high through the run. Its 16 side
states (CLK, D, SCD and SCE at either level) lie within a picosecond or two of
each other, so at 14 and 20 grid points of the hold and the setup a side state
other than the top one failed its trial and was searched; the two tables took
7203 of the cell's search transients.

The glitch criterion rejected 1361 trials of the clock gate that stored the
right enable in time, at 496 points of its searches, trials and bound runs, in
the run above (the gate's report in ``build/report/constraints.md`` lists them
per table). Most fell on the setup of GATE and SCE falling (432 and 286 trials),
where a GATE or SCE edge close to the clock lets GCLK rise part of the way
while the latch still closes on the right value, and on the hold of GATE and
SCE rising (245 and 177); the hold of the falling enable (25 and 138 trials)
and the pulse widths (17 and 36) account for the rest but five on the setups of
a rising enable. Such a trial is a bare fail, so these searches are halved.

The command tests one grid point of every constraint (the cell must work a few
percent above the table's value and be disturbed 30% short of it). In the
sign-off runs of section 15 each of them passed, for example setup of D rising
on sg13g2_dfrbp_1 at 18.6 ps and 516.4 ps: 410.0 ps in the table, working at
430.5 ps and disturbed at 287.0 ps, and the pulse width of RESET_B on
sg13g2_sdfbbp_1 at 18.6 ps: 231.7 ps, working at 244.8 ps and disturbed at
162.2 ps (review row E11).

13. Internal power
==================

Each output arc carries an ``internal_power`` group with its related pin and
``when``, holding ``rise_power`` and ``fall_power`` by the output's edge on the
delay table's own index and the kit's ``POWER_7x7ds1`` template. The energy
comes from the same transients as the delay tables: the supply's energy from
the ramp's start to the stop, less the leakage of the held state drawn from VDD
over that time and less the charge the supply put on the output loads (each
load's capacitance times VDD times the rise its output actually reached). The
supply's charge is the trapezoid sum of its current over the solver's own time
points (section 13.1). It is the mean over the kept side states, and one event's energy is shared equally by
the outputs it moves, because OpenSTA adds the internal power of every output
pin. Arcs of one pin pair that are split by edge (the ``clear`` and
``combinational_rise`` arcs from RESET_B to Q of sg13g2_dllrq_1) share one
group, since Liberty keys ``internal_power`` by related pin and ``when``. Input pins carry one group per ``when`` over the other inputs and the
stored outputs, from their own runs of every held state whose edge moves no
output, at the seven slews of ``passive_POWER_7x1ds1``. Energies are in the
header's capacitance unit times its voltage unit squared (pJ).

Between the grid points, the energy at every cell centre that the delay check
ran is held against the table within 5% or 0.1 fJ, and the centre whose error
is the largest share of that limit is reported. The figures of the run of
section 12 are given below; the input-pin runs were cached there, so their
transients and CPU are those of the run that simulated them (CI for
sg13g2_dfrbp_1, an earlier ``cutoff-leakage-audit --jobs 6 run --publish`` of
2026-12-20 for the other two). The latches' figures come from
``cutoff-leakage-audit --build /tmp/cla/lc --cells sg13g2_dlhq_1,sg13g2_dllrq_1
--corners slow_1p08V_125C --jobs 3 power`` on 2026-12-21, from an empty cache, and
the clock gate's from ``cutoff-leakage-audit --jobs 6 --cells sg13g2_slgcp_1
--corners slow_1p08V_125C power`` on the same day. The clock gate's CLK groups
cover the edges that leave GCLK low (the gate disabled), and its GATE and SCE
groups every held state by ``when``.

.. list-table::
   :header-rows: 1

   * - cell
     - output groups
     - input groups
     - input-pin transients, ngspice CPU
     - worst centre against its limit
   * - sg13g2_dfrbp_1
     - 4
     - 16
     - 210, 99.3 s
     - 0.481 fJ of 0.995 fJ
   * - sg13g2_dfrbpq_2
     - 2
     - 16
     - 210, 91.4 s
     - 0.655 fJ of 0.975 fJ
   * - sg13g2_sdfbbp_1
     - 8
     - 208
     - 2856, 1296.3 s
     - 0.441 fJ of 1.171 fJ
   * - sg13g2_dlhq_1
     - 2
     - 4
     - 56, 16.4 s
     - 0.402 fJ of 0.620 fJ (D to Q rise at 251.7 ps and 240 fF)
   * - sg13g2_dllrq_1
     - 3
     - 11
     - 154, 44.1 s
     - 0.142 fJ of 0.279 fJ (RESET_B to Q rise at 251.7 ps and 86.4 fF)
   * - sg13g2_slgcp_1
     - 1
     - 16
     - 203, 69.2 s
     - 0.236 fJ of 0.764 fJ (CLK to GCLK fall at 135.3 ps and 144 fF)

Internal power has two second methods, the long window described here and the
step convergence of section 13.1. The long window checks one point of each cell
against longer runs. The point
is the grid point of an edge or combinational arc (not ``clear`` or
``preset``, which have one edge) where the written rise_power and fall_power
differ most, as \|rise − fall\| over the larger, because a
swapped edge shows most there. Every kept side state of the rising output is
run again at that point with a window four times as long, so that every node
has settled, and each run's share is taken as in the tables, less the leakage
over the longer window. The written rise_power must lie within 5% of the mean
of those shares. The written fall_power is held against the same mean and
reported beside it, so a swapped edge shows as an error close to the difference
of the two edges. The method costs one transient per kept side state. Where
every such pair of a cell was left out by the step convergence, the table and
grid point of the largest written energy of any arc are held alone in the same
way, against runs of their own edge, and no swap can be shown for that cell.

The second method of ``cutoff-leakage-audit --jobs 7 run --publish`` on
2026-12-20 (slow_1p08V_125C) is given below for the three flip-flops. On
sg13g2_dfrbp_1 the same figures came from ``cutoff-leakage-audit --cells
sg13g2_dfrbp_1 --corners slow_1p08V_125C --jobs 2 power`` earlier that day,
whose one long run took 0.64 s of ngspice CPU.

.. list-table::
   :header-rows: 1

   * - cell
     - arc and point
     - rise_power
     - fall_power
     - edges differ
     - long runs' mean (side states)
     - rise_power error
     - fall_power error
   * - sg13g2_dfrbp_1
     - CLK to Q at 2.5074 ns and 108 fF
     - 11.681 fJ
     - 12.387 fJ
     - 5.7%
     - 11.700 fJ (1)
     - 0.16%
     - 5.87%
   * - sg13g2_dfrbpq_2
     - CLK to Q at 2.5074 ns and 64.8 fF
     - 22.200 fJ
     - 23.316 fJ
     - 4.8%
     - 22.232 fJ (1)
     - 0.15%
     - 4.88%
   * - sg13g2_sdfbbp_1
     - CLK to Q at 640.8 ps and 300 fF
     - 12.094 fJ
     - 11.122 fJ
     - 8.0%
     - 12.158 fJ (4)
     - 0.52%
     - 8.52%
   * - sg13g2_dlhq_1
     - D to Q at 174 ps and 64.8 fF
     - 12.223 fJ
     - 15.695 fJ
     - 22.1%
     - 12.296 fJ (1)
     - 0.59%
     - 27.64%
   * - sg13g2_dllrq_1
     - D to Q at 96.6 ps and 300 fF
     - 12.428 fJ
     - 15.729 fJ
     - 21.0%
     - 12.536 fJ (1)
     - 0.86%
     - 25.48%
   * - sg13g2_slgcp_1
     - CLK to GCLK at 329.4 ps and 1 fF
     - 8.621 fJ
     - 15.170 fJ
     - 43.2%
     - 8.651 fJ (3)
     - 0.35%
     - 75.37%

The latches' and the clock gate's rows come from the power runs of section 13
on 2026-12-21. On every flip-flop the point lies on the clock arc, since its
other arcs have one edge; on both latches it lies on the transparent arc, whose
edges differ by 21 to 22%, and on the clock gate on its one arc. The two edges of a clock arc differ little on the flip-flops, 8.0% at
most. A swapped edge is therefore caught on sg13g2_dfrbp_1 and sg13g2_sdfbbp_1
by a small margin, on the latches by a wide one, and would pass on
sg13g2_dfrbpq_2 (4.88% against the 5% bound), so the output groups' edge
mapping keeps its own test.

The command compares each pin's rise plus fall energy with its own run within
a factor of 1.35 and adds the outputs of one event: on sg13g2_dfrbp_1 the CLK
groups of Q and Q_N give 20.19 fJ each, and its run gives 40.63 fJ for the
event.

13.1 Energy against its time step
---------------------------------

At a heavy load the event's energy is a small difference of two large figures
(181.3 fJ drawn from VDD against 155.5 fJ put on the loads at 108 fF and
typ_1p20V_25C), so an error of the supply integral well under 1% moves it by
several percent. The committed library took the supply charge through
ngspice's ``meas integ`` at a maximum step of up to 30 ps. That measure applies
Simpson's rules wherever consecutive time points are equally spaced, which a
maximum step makes the common case, and on the solution of ngspice's
trapezoidal integrator Simpson's sum does not keep the charge. The supply charge
is now the trapezoid sum of i(VVDD) over the solver's own time points, which is
the charge the integrator itself conserves.

The rise_power of sg13g2_dfrbp_1's CLK to Q arc at typ_1p20V_25C, 174 ps and
108 fF, written as 13.682 fJ in the committed library, is given below for both
measures at each maximum step. The figures come from single runs of its one
kept side state, made with ``make_run`` and ``simulate`` of ``timing/delay.py``
on 2026-12-21.

.. list-table::
   :header-rows: 1

   * - maximum step
     - ``meas integ``
     - trapezoid sum
   * - 30 ps
     - 13.683 fJ
     - 13.019 fJ
   * - 7.5 ps
     - 12.926 fJ
     - 12.918 fJ
   * - 4 ps
     - 12.915 fJ
     - 12.914 fJ
   * - 2 ps
     - 12.913 fJ
     - 12.913 fJ
   * - 1 ps
     - 12.9125 fJ
     - 12.9125 fJ
   * - 0.5 ps
     - 12.9125 fJ
     - 12.9125 fJ

Of the 6.0% error at 30 ps, 5.1% is therefore the measure's and 0.8% the time
step's. The largest distance of the energy at a step from the energy at a
quarter of that step, over the seven slews of the index at 300 fF and every
side state of every output arc, is given below for both measures, with the
ngspice CPU of one transient of sg13g2_dfrbp_1 at typ_1p20V_25C and 300 fF on a
shared machine.

.. list-table::
   :header-rows: 1

   * - maximum step
     - sg13g2_dfrbp_1, typ_1p20V_25C, ``meas integ`` and trapezoid
     - sg13g2_dfrbp_1, slow_1p08V_125C
     - sg13g2_dlhq_1, slow_1p08V_125C
     - CPU per transient
   * - 30 ps
     - 5.87% and 0.85%
     - 2.07% and 0.46%
     - 2.78% and 0.37%
     - 0.152 s
   * - 20 ps
     - 2.10% and 0.44%
     - 0.68% and 0.26%
     - 1.05% and 0.43%
     - 0.190 s
   * - 15 ps
     - 0.92% and 0.27%
     - 0.28% and 0.15%
     - 0.68% and 0.14%
     - 0.213 s
   * - 10 ps
     - 0.35% and 0.13%
     - 0.06% and 0.06%
     - 0.20% and 0.08%
     - 0.290 s

The maximum step still grows by 0.3 ps per fF from 4 ps, and its cap is 15 ps
instead of 30 ps. With the trapezoid sum this keeps every figure above within
0.3% of a quarter step, at about 40% more CPU per transient at the heaviest
load. The delay runs carry the energy, so the delay tables take the same step.

The step convergence is an accuracy gate. Each output table is held at every
slew of the lightest and the heaviest load of each distinct maximum step of its
index (4.3, 11.02 and 15 ps on the kit's index, more where points were added
below 37 fF), because the step's error changes sign from one slew to the next
and a single point can miss it, and because at one step the error grows as the
load falls (review row Z3). Every kept side state is run again there at a quarter of the
step, and the table's value must lie within 1% of the mean of those runs.

A table that misses is run again at half its step, at every grid point and
cell centre and for every kept side state, and held again at a quarter of its
new step. This is done up to twice, so that a table at the 15 ps cap may end at
7.5 ps or 3.75 ps; its delay and slew tables keep the delay runs. The two tables
of one event (Q rising is Q_N falling) share these runs. A table that still
misses takes its whole ``internal_power`` group out of the library, because a
timer reads a group with one edge as zero energy on the other, and every table
of the group must stand in ``signoff/pending`` under its key
(``cla:left_out:CELL/CORNER/PIN/rise_power/RELATED``), the one that missed with
its measured error. A missing run fails the stage, and a row of the pending
list that names the step convergence itself fails. ngspice can end a run at its
own stop with "Timestep too small", when the step left to the stop is below its
least step. Such a run is made again once with its stop 0.1 ps later (review row
F2); the least step reached anywhere else fails the run.

Input pins are not held this way. Their runs carry the least load and so the
finest step of the rule, 4.3 ps, and no load charge is taken off their energy,
so the error of the integral is not magnified. Against a quarter step their
energies agreed within 0.39% on sg13g2_dfrbp_1 (210 points, 0.0051 fJ at most)
and within 0.25% on sg13g2_dlhq_1 (56 points) at slow_1p08V_125C, with the
trapezoid sum. Holding every point would run each input transient again at
1.075 ps, about 0.68 s of ngspice CPU instead of 0.26 s, or 143 s more for
sg13g2_dfrbp_1.

The sample was characterised again at the 15 ps cap with ``cutoff-leakage-audit
--build /tmp/energy/build --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 --corners
slow_1p08V_125C --jobs 2 timing``, then ``power``, from an empty cache on
2026-12-21, and sg13g2_dfrbp_1 alone at typ_1p20V_25C the same way. The tree
before the change was run the same way on the same machine that day for the
cost beside it. The counts and CPU are given below.

.. list-table::
   :header-rows: 1

   * - cell and corner
     - delay runs, maximum step 4.3 to 15 ps
     - delay runs before, 4.3 to 30 ps
     - input pins, 4.3 ps
     - input pins before
     - step convergence, 1.075 to 3.75 ps
   * - sg13g2_dfrbp_1, slow_1p08V_125C
     - 554, 88.2 s
     - 554, 84.5 s
     - 210, 49.7 s
     - 210, 56.6 s
     - 140, 80.0 s
   * - sg13g2_dlhq_1, slow_1p08V_125C
     - 340, 27.5 s
     - 340, 25.3 s
     - 56, 7.5 s
     - 56, 10.0 s
     - 84, 26.0 s
   * - sg13g2_dfrbp_1, typ_1p20V_25C
     - 554, 85.9 s
     - not run
     - 210, 55.9 s
     - not run
     - 140, 84.8 s

Every table passed. The worst table of each run is given below.

.. list-table::
   :header-rows: 1

   * - cell and corner
     - worst table
     - point (slew, load, step)
     - table value against the quarter step's
     - error
   * - sg13g2_dfrbp_1, slow_1p08V_125C
     - CLK to Q fall_power (CLK to Q_N rise_power)
     - 96.6 ps, 300 fF, 15 ps
     - 10.574 fJ against 10.558 fJ
     - 0.152%
   * - sg13g2_dlhq_1, slow_1p08V_125C
     - GATE to Q rise_power
     - 96.6 ps, 300 fF, 15 ps
     - 14.062 fJ against 14.043 fJ
     - 0.135%
   * - sg13g2_dfrbp_1, typ_1p20V_25C
     - CLK to Q fall_power (CLK to Q_N rise_power)
     - 96.6 ps, 300 fF, 15 ps
     - 13.371 fJ against 13.335 fJ
     - 0.270%

Against the committed sample, the written output energies moved by at most
2.71% (sg13g2_dlhq_1, D to Q rise_power at 174 ps and 108 fF, 12.768 fJ to
12.422 fJ), and those of the input pins by at most 1.24%. At typ_1p20V_25C the
CLK to Q rise_power of sg13g2_dfrbp_1 at 174 ps now reads 12.841, 12.898 and
12.937 fJ at 39, 64.8 and 108 fF, where the committed file holds 12.896, 12.743
and 13.682 fJ, and its largest change is 5.46% (174 ps and 300 fF).

Measured against that run in the gate's own terms (the distance from the new
value, over the new value), the CLK groups of Q and Q_N of sg13g2_dfrbp_1 in the
committed typ_1p20V_25C file miss by 5.77% (the event of Q rising, 13.730 fJ
against 12.981 fJ at 174 ps and 300 fF) and 3.77% (Q falling, 12.992 fJ against
13.501 fJ at 18.6 ps and 300 fF); its RESET_B groups lie within 0.88%. Both CLK
groups were taken out of the committed file, which says so in its head and in
their place, and each of their four tables stands in ``signoff/pending`` with
its error until that corner was characterised again. typ_1p20V_25C and
fast_1p32V_m40C were characterised again on 2026-12-22 (section 19.10), and
every output table of both corners passed the step convergence, so the CLK
groups of sg13g2_dfrbp_1 are written again and their rows left the list;
slow_1p35V_125C and typ_1p50V_25C followed (section 19.11). The corner not yet
characterised again, fast_1p65V_m40C, was not measured this way; its row in
``signoff/pending`` says that its energies were taken with ``meas integ`` at up
to 30 ps.

14. Written library
===================

``liberty/cla_sg13g2_CORNER.lib`` holds all six cells at each written corner
(all six kit corners; section 19) with the kit's
header values for that corner, ``pg_pin``
groups, the kit's logic groups, ``leakage_power`` with a canonical ``when``
string per visible state, ``cell_leakage_power`` as the equal-probability mean,
and measured input capacitance, and for every cell the delay and slew tables of
section 11, the constraints of section 12 and the internal power of
section 13. The clock gate keeps the kit's ``statetable``,
``clock_gating_integrated_cell : "latch_posedge_precontrol"`` and the pins'
``clock_gate_clock_pin``, ``clock_gate_enable_pin``, ``clock_gate_test_pin`` and
``clock_gate_out_pin``, so that OpenSTA reads it as a clock gate (section 16).
The writer's own check reads the file back and requires every
reachable state to be matched by exactly one string, each value equal to the
measured one, and every written table equal to the characterised one. The input
capacitances at slow_1p08V_125C are given below (fF).

.. list-table::
   :header-rows: 1

   * - cell
     - pin capacitance (fF)
   * - sg13g2_dfrbp_1, sg13g2_dfrbpq_2
     - CLK 3.549, D 1.628, RESET_B 3.775
   * - sg13g2_sdfbbp_1
     - CLK 3.554, D 2.022, RESET_B 2.022, SCD 1.859, SCE 3.454, SET_B 4.576
   * - sg13g2_dlhq_1
     - D 2.650, GATE 3.051
   * - sg13g2_dllrq_1
     - D 2.650, GATE_N 3.052, RESET_B 2.637
   * - sg13g2_slgcp_1
     - CLK 5.455, GATE 2.650, SCE 2.240

The D pin of sg13g2_dfrbp_1 is 1.63 fF with RESET_B high and 0.99 fF with it
low, because only out of reset does D also switch the NAND node Db, so the
functional value is written. A small-signal check (C(V) over 81 bias points,
integrated over the swing) agrees within 10% with charge over swing on
sg13g2_dlhq_1 pin D (2.654 fF against 2.645 fF rise and 2.655 fF fall) and on
sg13g2_dfrbp_1 pin D with RESET_B high (``tests/test_capacitance.py``).

15. Sign-off
============

Sign-off is the ``signoff`` command; only a last line of SIGNOFF PASS is signed
off. It runs whole in CI on two configurations, described below. The locked
limits of the written library name all six kit corners, and
``signoff/seq_library.toml`` gives the file of each as its ``lib``. Until every
corner was written, a corner without its file stood in ``signoff/pending`` as
``seq_library:liberty:CORNER/present`` and the library's last line was SIGNOFF
OPEN; with all six written it is SIGNOFF PASS. The sample is written at
slow_1p08V_125C alone and must end in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - configuration
     - judges
     - faults
   * - ``signoff/seq_sample.toml``
     - the sample of sg13g2_dfrbp_1 and sg13g2_dlhq_1, written afresh in CI, paired in ``[[rebuilt]]`` with ``liberty/sample/``
     - stored Q swapped in one ``when`` string (caught by the writer's check); nW written as pW (caught by the command's leakage comparison); XN13 removed from the netlist copy of sg13g2_dfrbp_1 (caught by the function check, which names the four Q=1 states that can no longer be set); L of XP16 doubled in that copy (caught by the command's arcs check); the enable of sg13g2_dlhq_1 written as ``!GATE`` with its GATE arcs on the other edge (caught by the command's logic check)
   * - ``signoff/seq_library.toml``
     - the committed six-cell library
     - none

On 2026-12-21 (``signoff run -v``) the sample ended in SIGNOFF PASS, 74 of 74
arc items with its five faults caught (the swapped enable of sg13g2_dlhq_1 by
the logic check: with D rising while GATE is low, Q stays at 0 V where the
written function says 1, in 6 of 18 steps). The library, written at all six kit
corners, ended in SIGNOFF PASS: 1575 of 1575 arc items (261 to 264 a corner),
each a delay, slew, constraint, capacitance, leakage or energy item, 48 of 48
logic items and the reference check at each corner (section 19.5). At slow_1p08V_125C the command's median error
against the kit's tables was 1.71% for delays and slews over 3346 entries
(limit 25%) and, as a figure only, 10.27% for the constraints over 2130 entries,
whose definitions vary. Per cell, read from its ``reference.slow_1p08V_125C.csv``
as \|ours − kit\| / kit, the medians are given below. The command compares no
``combinational_rise`` arc of sg13g2_dllrq_1, for want of a kit table of that
type. It does not simulate the non-sequential checks (``non_seq_setup`` and
``non_seq_hold``, "entry types that are not simulated") nor the high pulse width
of the clock gate's CLK ("no allowed input sequence shows them"), so the
constraint interpolation gate of section 12 is the only check of those tables
between their grid points.

.. list-table::
   :header-rows: 1

   * - cell
     - delay and slew median (entries)
     - constraint median (entries)
   * - sg13g2_dfrbp_1
     - 1.83% (616)
     - 10.41% (193)
   * - sg13g2_dfrbpq_2
     - 3.19% (294)
     - 9.51% (199)
   * - sg13g2_sdfbbp_1
     - 2.58% (1328)
     - 9.86% (858)
   * - sg13g2_dlhq_1
     - 1.29% (392)
     - 6.56% (226)
   * - sg13g2_dllrq_1
     - 1.30% (490)
     - 13.18% (322)
   * - sg13g2_slgcp_1
     - 0.84% (226)
     - 14.12% (332)

The command compares pin capacitance over
several side states of each pin, and leakage and energy roughly, within a factor
of 1.35. On 2026-12-20 ``signoff run
signoff/seq_library.toml -v`` compared all 20 input pins of the six cells and
passed every one (D of sg13g2_dfrbp_1: library 1.628 fF, ngspice 0.9288 to
1.63 fF over its side states). The project's own checks go further: the
writer's read-back check compares every written capacitance and leakage value
with this build's measurement, on the sample and on the committed library in
every CI run, and the small-signal second simulation above checks the
measurement itself, and it reads the written timing tables back against the
characterised ones (delay, slew, constraint and internal power) for every cell
characterised in that build. The timing, constraints and internal power of
sg13g2_dfrbpq_2, sg13g2_sdfbbp_1, sg13g2_dllrq_1 and sg13g2_slgcp_1 are not
rebuilt in CI, only judged again by the command on the committed library.

16. Clock gate in OpenSTA
=========================

``flows/clock_gate/gated_register.tcl`` reads the committed library into
OpenSTA with the netlist ``gated_register.v``, a sg13g2_dfrbp_1 clocked through
sg13g2_slgcp_1, propagates the clock (5 ns period, 50 ps input transitions,
inputs 1 ns after the clock) and reports the checks at the gate's GATE pin.
OpenSTA takes GATE as a clock gating-check end-point and applies the written
``setup_rising`` and ``hold_rising`` groups there as library setup and hold
times. ``report_check_types -clock_gating_setup -clock_gating_hold -verbose``
finds no path, because it reports the checks that OpenSTA infers on plain gates
in a clock's path, and the integrated gate's checks are the library's own.
``tests/test_flows.py`` runs the script on every test run, requires both checks
with no warning, and holds each reported time against the written table
interpolated at the two 50 ps slews by hand (0.1 ps). The run of 2026-12-21
(``sta -no_init -exit flows/clock_gate/gated_register.tcl``) reported a setup
time of 0.1474 ns and a hold time of −0.0911 ns, with slacks of 3.8526 ns and
1.0911 ns.

17. Paths of written cells
==========================

The timed-path gate is applied to a netlist made only of written cells, so that
it judges the written library and not the kit's combinational tables. The
netlist is a shift register of sg13g2_dfrbp_1 with a transparent sg13g2_dlhq_1
(GATE tied high) between the first two stages, clocked through sg13g2_slgcp_1
(GATE tied high, SCE low). ``flows/paths/shift_register.toml`` describes it
once, and ``cutoff-leakage-audit paths --write`` generates from it the
structural Verilog, the SPICE netlist on the kit's cell subcircuits (the netlist
the library was characterised on) and the OpenSTA script, all committed; the
paths stage fails when a committed file differs from the generator's output.
Each net carries a fixed wire capacitance, given below, as ``set_load`` in
OpenSTA and as a capacitor in ngspice.

.. list-table::
   :header-rows: 1

   * - net
     - driven by
     - wire (fF)
   * - gclk
     - sg13g2_slgcp_1 GCLK
     - 6
   * - q1
     - s1 Q (sg13g2_dfrbp_1)
     - 3
   * - q2
     - l1 Q (sg13g2_dlhq_1)
     - 4
   * - q3
     - s2 Q (sg13g2_dfrbp_1)
     - 25
   * - dout
     - s3 Q (sg13g2_dfrbp_1)
     - 5

OpenSTA propagates the clock through the clock gate from the clock port, whose
ramp is an input transition of 50 ps (``set_input_transition``, not an ideal
clock's transition), and reports the data arrival at each capturing pin for each
edge (``-rise_to`` and ``-fall_to``) from the launching clock edge at the port.
ngspice runs the same netlist with the same 50 ps ramps (83.3 ps from rail to
rail), a 5 ns period and data that alternate at every clock fall, and measures
each capturing pin's first rise and fall after the first clock edge from the
latest clock rise before it, from 50% to 50%. Every pin and edge must agree
within 10% of the ngspice arrival; this accuracy gate runs in CI on the
committed library and fails it when missed. Required times are not compared,
because the clock period inside them hides a setup value off by a factor of 2.
The gate runs at every written corner, each on its committed library with
ngspice at that corner. The run of ``cutoff-leakage-audit paths`` on the
committed libraries on 2026-12-21 gave the arrivals at slow_1p08V_125C below
(17.6 s of ngspice CPU, 17.7 s wall); section 19 gives the other corners.

.. list-table::
   :header-rows: 1

   * - capturing pin
     - edge
     - path
     - OpenSTA
     - ngspice
     - error
   * - s2/D
     - rise
     - clk, gate, s1 CLK to Q, l1 D to Q
     - 839.9 ps
     - 856.4 ps
     - 1.93%
   * - s2/D
     - fall
     - clk, gate, s1 CLK to Q, l1 D to Q
     - 772.4 ps
     - 781.8 ps
     - 1.20%
   * - s3/D
     - rise
     - clk, gate, s2 CLK to Q into 25 fF
     - 629.0 ps
     - 646.0 ps
     - 2.63%
   * - s3/D
     - fall
     - clk, gate, s2 CLK to Q into 25 fF
     - 592.0 ps
     - 602.7 ps
     - 1.77%

A wrong model must fail this gate. The sample library of the doubled-length
fault (L of XP16, the pull-up of Q in sg13g2_dfrbp_1, doubled and its CLK arcs
characterised again by ``sh tests/faults/double_length.sh`` in a copy of the
project and its build on 2026-12-21) was given to OpenSTA with the committed
library, while ngspice ran the kit's own netlist. OpenSTA links each cell to the
last library read that holds it, and warns when two libraries share a name, so
the fault's library was renamed and read after the committed one (``cutoff-leakage-audit
paths --library liberty/cla_sg13g2_slow_1p08V_125C.lib --library FAULT.lib``).
Before the run, the fault's CLK to Q rise table at s2's operating point (122.1 ps
clock slew, 26.6 fF on q3) gave 568.8 ps against the committed 428.7 ps, so
the arrival at s3/D rising was expected at 768.9 ps, 19.0% above ngspice's
646.0 ps. The run gave 769.2 ps, 19.07% apart, and the gate failed on that pin
and edge; s2/D rising, whose Q net carries 3 fF, moved to 909.9 ps (6.25%) and
stayed within the bound. The fault's run is not part of CI.

OpenSTA reports a slew of 0 at l1/Q in ``report_checks``, while
``report_dcalc`` gives 88.5 ps for the same D to Q arc. The latch drives only a
capturing pin here, whose arrival does not depend on that slew; a path through a
latch into further logic is not gated (review row H2).

18. Counter through Yosys and OpenSTA
=====================================

``flows/counter/counter.v`` is an 8-bit counter with an asynchronous active-low
reset and an enable. ``cutoff-leakage-audit counter`` maps it with Yosys
(``flows/counter/synth.tcl``) at every written corner: ``synth -noabc``, the
flip-flops by ``dfflibmap -liberty`` on the committed library of that corner,
the logic by ``abc -liberty`` on the kit's Liberty of the same corner. The
mapped netlist is committed as ``flows/counter/counter_mapped.v``, and the flow
fails when a fresh mapping differs from it; a corner whose mapping differs would
keep its own ``counter_mapped_CORNER.v``, and none does (section 19). Yosys chose sg13g2_dfrbpq_2 for all eight flip-flops. Two
settings keep Yosys's log free of warnings, and the flow fails on any warning
or error of either tool: ``synth`` skips its own ABC step, and ``abc`` runs a
fixed script without ``scorr`` and ``dretime``, which only warn that the
network is combinational once the flip-flops are mapped.

OpenSTA (``flows/counter/counter.tcl``) reads the written library first and
the kit's second, links the mapped netlist and fails unless every register links
to a cell of the written library. A later library's cell of the same name is
mapped onto the linked written cell, and OpenSTA then times and powers it with
the later library's tables, with warnings 1110 and 1111 as the only sign (the
flip-flops' internal power read 40.0 µW with the kit's tables against 14.8 µW
with the written ones). The kit's Liberty is therefore given to OpenSTA as a
copy, in the build folder and never committed, without the written library's
six cells. The clock has a 10 ns period, high for 4 ns, propagated, with 50 ps
input transitions and 1 ns input and output delays. The run of
``cutoff-leakage-audit counter`` on the committed libraries on 2026-12-22 gave
the worst paths below at slow_1p08V_125C, all met; section 19 gives the other
corners.

.. list-table::
   :header-rows: 1

   * - check
     - path
     - slack
   * - setup
     - enable to ``_39_``
     - 7.8649 ns
   * - recovery
     - reset_n to ``_32_``
     - 8.7736 ns
   * - hold
     - ``_39_`` to ``_39_``
     - 0.3806 ns
   * - removal
     - reset_n to ``_32_``
     - 1.1718 ns

``report_power`` with the script's activities (enable toggling 0.2 per cycle,
reset_n high for 90% of the time) gave 15.921 µW internal, 1.287 µW switching
and 31.90 nW leakage, 17.240 µW in all; the flip-flops account for 14.795 µW of
the internal power and 22.745 nW of the leakage. The logic cells' figures in
these totals are the kit's.

The flip-flops' leakage is held against a hand sum within 1%. Every
flip-flop pin's duty is annotated (unequal from bit to bit, and read back as the
duty OpenSTA uses), and for each instance the sum over its ``leakage_power``
groups of value times the probability of the ``when`` string, with every pin
high for its duty independently, plus ``cell_leakage_power`` times one less the
probabilities of the groups of nonzero value, is the leakage OpenSTA computes;
the formula was found by running OpenSTA on made-up cells, which
``tests/test_counter.py`` repeats. OpenSTA gave 22744.83 pW for the eight
flip-flops and the hand sum 22744.83 pW. The comparison reaches far enough: a
factor of 2 moves the sum by 100%, and exchanging the most probable state's
``when`` string (``!CLK&D&RESET_B&!Q``) with its twin of inverted Q moves it by
−3.72%; the flow fails if such an exchange would move it by 1% or less, which
would be the case with sg13g2_dfrbp_1 (0.48%). The whole flow took 0.9 s within
a 2.3 s command. In CI on two cores the counter stage took 6 s and the paths
stage 24 s, against the 4 minutes of wall time that the plan gives both flows
(section 4).

19. Written corners
===================

The library is written at all six kit corners, one file per corner,
``liberty/cla_sg13g2_CORNER.lib``, each holding all six cells. Every stage that
characterises at a written corner (stacks, capacitance, timing, constraints,
internal power, the writer and its read-back check) runs at each of them with
that corner's model section, supply and temperature, and reads the units,
thresholds, operating-condition name and slew and load index from the kit's
Liberty of that corner. The list of written corners (``WRITTEN_CORNERS`` in
``context.py``) is the only thing typed per corner, and a run whose
``--corners`` names no written corner fails by name (``tests/test_pipeline.py``).
Each file's ``leakage_power`` groups hold the states measured at the corner's
own temperature, and its cells carry the kit's ``dont_use``. One check is left
out because it misses: recovery of SET_B against CLK on sg13g2_sdfbbp_1 at
fast_1p65V_m40C (section 19.4). Every other cell, arc and check is written at
every corner.

19.1 The six corners side by side
---------------------------------

The figures of each corner are given below: whether its tables were gated on
grid lines (every cell centre and grid-edge midpoint, with the energy held
against a quarter step, sections 11 to 13) or at cell centres alone, the
command's median error of delays and slews against the kit's tables and, as a
figure, of the constraints (``signoff run -v signoff/seq_library.toml``,
2026-12-22), the worst error of any cell against its limit (delay and slew at
an unseen point, constraints at an unseen point searched by the gate; limits of
5% or 2 ps, with the cell that has it), and the transients of the six cells from
an empty cache (section 19.2), then the command's arc items, the tables that
gained index points, the constraint entries under 2 ps (section 19.4) and, at a
corner characterised again, the largest change of an output arc's energy
against the file before.

.. list-table::
   :header-rows: 1

   * - corner
     - gated on grid lines
     - delay and slew median
     - constraint median
     - worst delay error
     - worst slew error
     - worst constraint error
     - transients
     - arc items of the command
     - delay and constraint tables that gained points
     - constraint entries under 2 ps
     - largest change of an output energy
   * - slow_1p08V_125C
     - yes (section 19.9)
     - 1.76%
     - 9.30%
     - 26.65 ps of 27.67 ps, sg13g2_dllrq_1
     - 3.98 ps of 4.54 ps, sg13g2_dfrbp_1
     - 15.71 ps of 16.45 ps, sg13g2_sdfbbp_1
     - 88403
     - 261 of 261
     - 6 of 33, 58 of 63
     - 18 of 3063
     - 2.94% (section 19.9)
   * - slow_1p35V_125C
     - yes (section 19.11)
     - 1.62%
     - 12.34%
     - 15.54 ps of 15.55 ps, sg13g2_slgcp_1
     - 5.56 ps of 5.63 ps, sg13g2_dllrq_1
     - 5.46 ps of 6.00 ps, sg13g2_slgcp_1
     - 84187
     - 263 of 263
     - 7 of 33, 59 of 63
     - 12 of 2688
     - 6.01% (section 19.11)
   * - typ_1p20V_25C
     - yes (section 19.10)
     - 1.86%
     - 9.54%
     - 17.63 ps of 18.45 ps, sg13g2_slgcp_1
     - 5.41 ps of 5.53 ps, sg13g2_slgcp_1
     - 6.67 ps of 6.78 ps, sg13g2_dlhq_1
     - 93128
     - 264 of 264
     - 8 of 33, 59 of 63
     - 16 of 3192
     - 6.70% (section 19.10)
   * - typ_1p50V_25C
     - yes (section 19.11)
     - 1.62%
     - 12.76%
     - 5.52 ps of 6.46 ps, sg13g2_dfrbp_1
     - 2.03 ps of 2.15 ps, sg13g2_sdfbbp_1
     - 3.41 ps of 3.73 ps, sg13g2_dlhq_1
     - 89654
     - 264 of 264
     - 9 of 33, 60 of 63
     - 29 of 2890
     - 10.49% (section 19.11)
   * - fast_1p32V_m40C
     - yes (section 19.10)
     - 1.91%
     - 10.79%
     - 11.09 ps of 12.17 ps, sg13g2_slgcp_1
     - 1.88 ps of 2.00 ps, sg13g2_sdfbbp_1
     - 3.75 ps of 3.84 ps, sg13g2_dlhq_1
     - 93454
     - 261 of 261
     - 9 of 33, 62 of 63
     - 25 of 3117
     - 14.84% (section 19.10)
   * - fast_1p65V_m40C
     - no, cell centres alone
     - 1.68%
     - 11.98%
     - 7.44 ps of 7.86 ps, sg13g2_dllrq_1
     - 2.70 ps of 3.09 ps, sg13g2_dllrq_1
     - 2.75 ps of 2.75 ps, sg13g2_dfrbp_1, and the left-out recovery of SET_B
     - 60924
     - 262 of 262
     - 5 of 33, 58 of 62
     - 20 of 2144
     - not characterised again

At a corner gated at cell centres alone the worst errors are those of the
centres, and a bend along a grid line between them is not seen; at
slow_1p08V_125C such tables missed by up to 4.3 times the bound at points
of the new indices (section 19.9). At fast_1p65V_m40C such a table already
misses: the setup of SCE rising on sg13g2_slgcp_1 midway between its first two
SCE slews, at the first CLK slew, is optimistic beyond its bound.

19.2 Cost
---------

The transients of the six cells at each written corner are given below against
the budget of 40000, with their ngspice CPU on a machine shared with other
characterisation runs. The corners gated on grid lines come from their
publishing runs (sections 19.9 and 19.10), in which internal power counts the
input pins and the step convergence with its refinement; the maximum steps are
4.3 to 15 ps for delay and slew, 10 ps for constraints, 4.3 ps for input pins
and 1.075 to 3.75 ps for the step convergence (0.5375 to 1.875 ps after a
refinement).

.. list-table::
   :header-rows: 1

   * - corner
     - delay and slew
     - constraints
     - internal power
     - all, against 40000
     - ngspice CPU
   * - slow_1p08V_125C
     - 13515
     - 68889
     - 5999
     - 88403, not met
     - 17709 s in all
   * - slow_1p35V_125C
     - 13699
     - 64461
     - 6027
     - 84187, not met
     - 2850 s, 13802 s, 2664 s
   * - typ_1p20V_25C
     - 13725
     - 73369
     - 6034
     - 93128, not met
     - 2673 s, 14097 s, 2722 s
   * - typ_1p50V_25C
     - 13473
     - 69783
     - 6398
     - 89654, not met
     - 2956 s, 14297 s, 2676 s
   * - fast_1p32V_m40C
     - 14163
     - 73062
     - 6229
     - 93454, not met
     - 2732 s, 13376 s, 2685 s

The corner still gated at cell centres alone was characterised from an
empty cache on 2026-12-21 by ``cutoff-leakage-audit --jobs 3 --corners CORNERS
timing`` (then ``constraints`` and ``power``), on the code of the publishing run
of section 12 with the corners added to the written list, and their energies
were summed by ``meas integ`` at up to 30 ps with no step convergence.
Its constraint run was moved to more workers and finished inside
``cutoff-leakage-audit --jobs 8 run --publish``, resumed from the session
cache; its count is summed over the run's cached sessions, each counted once,
and the 60 transients that measured the left-out recovery of SET_B are
included. The SET_B arcs of sg13g2_sdfbbp_1 were characterised again with the
clear released (section 11): 608 transients at fast_1p65V_m40C, which are not
in the total.

.. list-table::
   :header-rows: 1

   * - corner
     - delay and slew
     - constraints
     - internal power
     - all, against 40000
     - ngspice CPU
   * - fast_1p65V_m40C
     - 7724
     - 49511
     - 3689
     - 60924, not met
     - 2233 s, 19594 s, 2908 s

The budget is missed at every written corner, by 52% to 134%, and stands in
``signoff/pending`` with the count of each corner. The scan flip-flop takes most
of it: its constraints take 39398 to 43956 transients at the corners gated on
grid lines and 31866 at fast_1p65V_m40C, against their target of 20000. At
−40 °C and 25 °C the searches of the other cells cost more than at 125 °C
(sg13g2_dfrbp_1 6161 and 5966 against 4786 with the gates on grid lines),
because more of their bounds are the 2 ps floor (section 19.4).

19.3 Accuracy of each cell
--------------------------

The worst error of each cell at the corners beyond slow_1p08V_125C (sections 11
and 12; section 19.9 gives slow_1p08V_125C) is given below against its limit:
for delay and slew the unseen point whose error is the largest share of its
limit, over every arc and edge, and for constraints the unseen point searched
by the constraint interpolation gate whose error is the largest share of its
limit. The limits are 5% or 2 ps of the direct value. At fast_1p65V_m40C
the unseen points are the cell centres alone; at the other corners they are
every cell centre and grid-edge midpoint. The transients are by kind
(delay and slew, constraints, input pins and, with the gates on grid lines, the
step convergence), with the run before the gates on grid lines in brackets, and
the ngspice CPU in the same order, from the runs of section 19.2. The CPU of
sg13g2_dfrbpq_2 at fast_1p32V_m40C for internal power comes from a run of that
cell alone from an empty build (section 19.10).

.. list-table::
   :header-rows: 1

   * - corner
     - cell
     - worst delay error
     - worst slew error
     - worst constraint error
     - transients
     - ngspice CPU
   * - fast_1p32V_m40C
     - sg13g2_dfrbp_1
     - 5.87 ps of 6.57 ps
     - 1.99 ps of 2.36 ps
     - 1.59 ps of 2.00 ps
     - 1096, 6161, 210, 187 (574, 3518, 210)
     - 192 s, 984 s, 51 s, 99 s
   * - fast_1p32V_m40C
     - sg13g2_dfrbpq_2
     - 3.14 ps of 6.58 ps
     - 0.73 ps of 2.03 ps
     - 5.02 ps of 6.43 ps
     - 1014, 6131, 210, 282 (510, 3912, 210)
     - 163 s, 877 s, 56 s, 129 s
   * - fast_1p32V_m40C
     - sg13g2_sdfbbp_1
     - 4.99 ps of 7.42 ps
     - 1.88 ps of 2.00 ps
     - 2.84 ps of 3.03 ps
     - 8360, 43615, 2856, 1440 (6872, 28190, 2856)
     - 2000 s, 9516 s, 1025 s, 1061 s
   * - fast_1p32V_m40C
     - sg13g2_dlhq_1
     - 3.87 ps of 6.85 ps
     - 1.43 ps of 2.00 ps
     - 3.75 ps of 3.84 ps
     - 676, 4006, 56, 112 (340, 2238, 56)
     - 58 s, 344 s, 8 s, 28 s
   * - fast_1p32V_m40C
     - sg13g2_dllrq_1
     - 4.94 ps of 7.50 ps
     - 2.51 ps of 2.87 ps
     - 3.40 ps of 3.76 ps
     - 1666, 5989, 154, 287 (889, 3629, 154)
     - 166 s, 563 s, 25 s, 92 s
   * - fast_1p32V_m40C
     - sg13g2_slgcp_1
     - 11.09 ps of 12.17 ps
     - 1.89 ps of 2.38 ps
     - 2.19 ps of 2.53 ps
     - 1351, 7160, 203, 232 (709, 4684, 203)
     - 154 s, 1093 s, 34 s, 78 s
   * - typ_1p20V_25C
     - sg13g2_dfrbp_1
     - 10.11 ps of 12.63 ps
     - 1.68 ps of 2.00 ps
     - 9.85 ps of 11.45 ps
     - 1066, 5966, 210, 182 (554, 3443, 210)
     - 186 s, 929 s, 49 s, 86 s
   * - typ_1p20V_25C
     - sg13g2_dfrbpq_2
     - 5.08 ps of 14.81 ps
     - 1.02 ps of 2.00 ps
     - 10.74 ps of 11.30 ps
     - 1014, 5813, 210, 168 (510, 3222, 210)
     - 154 s, 881 s, 51 s, 74 s
   * - typ_1p20V_25C
     - sg13g2_sdfbbp_1
     - 12.11 ps of 16.70 ps
     - 2.32 ps of 2.56 ps
     - 1.48 ps of 2.00 ps
     - 8240, 43956, 2856, 1420 (6812 and 912 for SET_B again, 25713, 2856)
     - 1990 s, 10318 s, 1044 s, 1172 s
   * - typ_1p20V_25C
     - sg13g2_dlhq_1
     - 3.51 ps of 9.77 ps
     - 1.94 ps of 2.93 ps
     - 6.67 ps of 6.78 ps
     - 676, 4439, 56, 112 (340, 2569, 56)
     - 56 s, 373 s, 8 s, 29 s
   * - typ_1p20V_25C
     - sg13g2_dllrq_1
     - 9.38 ps of 13.91 ps
     - 3.89 ps of 4.00 ps
     - 3.16 ps of 5.28 ps
     - 1546, 6247, 154, 267 (794, 4107, 154)
     - 153 s, 581 s, 24 s, 85 s
   * - typ_1p20V_25C
     - sg13g2_slgcp_1
     - 17.63 ps of 18.45 ps
     - 5.41 ps of 5.53 ps
     - 2.22 ps of 2.86 ps
     - 1183, 6948, 203, 196 (595, 3984, 203)
     - 134 s, 1014 s, 39 s, 63 s
   * - slow_1p35V_125C
     - sg13g2_dfrbp_1
     - 9.82 ps of 12.88 ps
     - 1.97 ps of 2.03 ps
     - 3.91 ps of 5.69 ps
     - 1066, 5115, 210, 182 (554, 2980, 210)
     - 180 s, 923 s, 51 s, 88 s
   * - slow_1p35V_125C
     - sg13g2_dfrbpq_2
     - 5.58 ps of 16.09 ps
     - 1.16 ps of 2.00 ps
     - 5.72 ps of 6.99 ps
     - 1014, 4704, 210, 168 (510, 2729, 210)
     - 155 s, 781 s, 54 s, 74 s
   * - slow_1p35V_125C
     - sg13g2_sdfbbp_1
     - 7.44 ps of 11.93 ps
     - 2.87 ps of 3.16 ps
     - 1.48 ps of 2.00 ps
     - 8240, 39398, 2856, 1420 (6172 and 912 for SET_B again, 23581, 2856)
     - 2126 s, 10268 s, 1103 s, 1053 s
   * - slow_1p35V_125C
     - sg13g2_dlhq_1
     - 6.38 ps of 16.92 ps
     - 2.36 ps of 3.15 ps
     - 4.16 ps of 5.22 ps
     - 676, 3971, 56, 112 (340, 2694, 56)
     - 60 s, 358 s, 9 s, 33 s
   * - slow_1p35V_125C
     - sg13g2_dllrq_1
     - 16.25 ps of 16.34 ps
     - 5.56 ps of 5.63 ps
     - 3.37 ps of 5.29 ps
     - 1520, 5657, 154, 260 (794, 3694, 154)
     - 174 s, 582 s, 28 s, 82 s
   * - slow_1p35V_125C
     - sg13g2_slgcp_1
     - 15.54 ps of 15.55 ps
     - 5.19 ps of 5.70 ps
     - 5.46 ps of 6.00 ps
     - 1183, 5616, 203, 196 (595, 3983, 203)
     - 155 s, 890 s, 33 s, 57 s
   * - typ_1p50V_25C
     - sg13g2_dfrbp_1
     - 5.52 ps of 6.46 ps
     - 1.46 ps of 2.00 ps
     - 1.40 ps of 2.00 ps
     - 1096, 5365, 210, 187 (574, 3497, 210)
     - 224 s, 866 s, 50 s, 89 s
   * - typ_1p50V_25C
     - sg13g2_dfrbpq_2
     - 3.31 ps of 6.46 ps
     - 0.82 ps of 2.00 ps
     - 5.20 ps of 6.36 ps
     - 1014, 5106, 210, 566 (510, 3218, 210)
     - 219 s, 709 s, 47 s, 210 s
   * - typ_1p50V_25C
     - sg13g2_sdfbbp_1
     - 4.57 ps of 7.39 ps
     - 2.03 ps of 2.15 ps
     - 2.96 ps of 3.51 ps
     - 7760, 43765, 2856, 1340 (6140 and 656 for SET_B again, 25555, 2856)
     - 2098 s, 10832 s, 1002 s, 1018 s
   * - typ_1p50V_25C
     - sg13g2_dlhq_1
     - 3.92 ps of 6.78 ps
     - 1.69 ps of 2.16 ps
     - 3.41 ps of 3.73 ps
     - 676, 3771, 56, 112 (340, 2046, 56)
     - 78 s, 344 s, 9 s, 29 s
   * - typ_1p50V_25C
     - sg13g2_dllrq_1
     - 5.39 ps of 8.22 ps
     - 1.98 ps of 2.43 ps
     - 3.18 ps of 3.73 ps
     - 1576, 5824, 154, 272 (832, 3479, 154)
     - 183 s, 598 s, 25 s, 85 s
   * - typ_1p50V_25C
     - sg13g2_slgcp_1
     - 7.68 ps of 9.70 ps
     - 1.66 ps of 2.45 ps
     - 2.88 ps of 3.50 ps
     - 1351, 5952, 203, 232 (709, 4128, 203)
     - 154 s, 948 s, 36 s, 76 s
   * - fast_1p65V_m40C
     - sg13g2_dfrbp_1
     - 3.45 ps of 4.49 ps
     - 1.59 ps of 2.00 ps
     - 2.75 ps of 2.75 ps
     - 573, 3924, 210
     - 145 s, 1274 s, 138 s
   * - fast_1p65V_m40C
     - sg13g2_dfrbpq_2
     - 2.98 ps of 4.73 ps
     - 1.80 ps of 3.73 ps
     - 1.90 ps of 2.00 ps
     - 510, 3631, 210
     - 111 s, 1162 s, 123 s
   * - fast_1p65V_m40C
     - sg13g2_sdfbbp_1
     - 4.31 ps of 5.42 ps
     - 1.70 ps of 2.00 ps
     - 3.25 ps of 3.26 ps, recovery of SET_B left out at 3.47 ps against 2.51 ps
     - 4760 and 608 for SET_B again, 31866, 2856
     - 1670 s and 291 s, 14577 s, 2485 s
   * - fast_1p65V_m40C
     - sg13g2_dlhq_1
     - 3.54 ps of 4.92 ps
     - 1.08 ps of 2.00 ps
     - 2.53 ps of 2.62 ps
     - 340, 2433, 56
     - 46 s, 431 s, 19 s
   * - fast_1p65V_m40C
     - sg13g2_dllrq_1
     - 7.44 ps of 7.86 ps
     - 2.70 ps of 3.09 ps
     - 2.50 ps of 2.70 ps
     - 794, 3136, 154
     - 125 s, 634 s, 58 s
   * - fast_1p65V_m40C
     - sg13g2_slgcp_1
     - 6.80 ps of 7.21 ps
     - 2.09 ps of 3.13 ps
     - 3.57 ps of 3.74 ps
     - 747, 4521, 203
     - 135 s, 1516 s, 86 s

19.4 Points added and the 2 ps floor
------------------------------------

Delay and slew tables gain an index point where an unseen point misses the
slowest side state's delay, or the side states' range of slews, by more than 5%
or 2 ps, and constraint tables where an unseen point lies outside its bound.
The counts are given below, with the table entries under 2 ps in magnitude,
where the 2 ps floor of a bound is wider than 5% of the value and so decides,
as the liberty stage logs them. The corners gated on grid lines come from their
publishing runs (sections 19.9 and 19.10), where the unseen points are every
cell centre and grid-edge midpoint, and the others from
``cutoff-leakage-audit --jobs 8 run --publish`` on 2026-12-21, where they are
the cell centres alone.

.. list-table::
   :header-rows: 1

   * - corner
     - delay and slew tables that gained points
     - constraint tables that gained points
     - constraint entries under 2 ps
     - delay and slew entries under 2 ps
   * - slow_1p08V_125C, on grid lines
     - 6 of 33 (14 points)
     - 58 of 63
     - 18 of 3063
     - 0 of 1722 and 0 of 1722
   * - slow_1p35V_125C, on grid lines
     - 7 of 33 (11 points)
     - 59 of 63
     - 12 of 2688
     - 0 of 1697 and 0 of 1697
   * - typ_1p20V_25C, on grid lines
     - 8 of 33 (12 points)
     - 59 of 63
     - 16 of 3192
     - 0 of 1704 and 0 of 1704
   * - typ_1p50V_25C, on grid lines
     - 9 of 33 (15 points)
     - 60 of 63
     - 29 of 2890
     - 0 of 1727 and 0 of 1727
   * - fast_1p32V_m40C, on grid lines
     - 9 of 33 (19 points)
     - 62 of 63
     - 25 of 3117
     - 0 of 1759 and 0 of 1759
   * - fast_1p65V_m40C
     - 5 of 33 (9 points)
     - 58 of 62
     - 20 of 2144
     - 0 of 1684 and 0 of 1684

At −40 °C and at 25 °C the constraints are smaller and more of their bounds are
the 2 ps floor, which a straight line between grid points meets less often, so
the gate adds more points: with the gates on grid lines the constraint files
hold 3117 entries at fast_1p32V_m40C and 3192 at typ_1p20V_25C against 3063 at
slow_1p08V_125C, 2688 at slow_1p35V_125C and 2890 at typ_1p50V_25C, and at cell
centres alone 2144 at fast_1p65V_m40C.
The recovery of SET_B against CLK on the scan flip-flop gains the most at every
corner (from 4 x 4 to 11 x 15 at slow_1p35V_125C, 13 x 14 at typ_1p50V_25C and
15 x 19 at fast_1p65V_m40C), where the recovery bends steeply with the two
slews. At fast_1p65V_m40C it still missed after the gate's last round at four
points, where the cell needs 2.61 to 3.47 ps more than the table gives against
bounds of 2.00 to 2.51 ps (4.55 ps direct against 1.94 ps in the table at
656 ps SET_B slew and 2.469 ns CLK slew), so the check is left out of that
corner's file and listed in ``signoff/pending`` by name with these errors. The
gate searches such points at the end, so that a left-out table is listed with
its measured error and not only with the band it fell outside
(``tests/test_gating.py::test_miss_after_the_last_round_names_its_measured_error``).
The delay tables gained points at light loads on CLK to Q_N falling of the
flip-flops and on both SET_B arcs of sg13g2_sdfbbp_1, on RESET_B to Q of
sg13g2_dllrq_1, and on CLK to GCLK of the clock gate at some corners. No delay
or slew entry lies under 2 ps, the smallest delay being 30.3 ps (CLK to GCLK
falling at fast_1p65V_m40C).

19.5 Sign-off at each corner
----------------------------

``signoff run -v signoff/seq_library.toml`` on the committed libraries of all
six corners on 2026-12-22, with fast_1p32V_m40C and typ_1p20V_25C characterised
again (section 19.10; slow_1p35V_125C and typ_1p50V_25C from two more runs of the
command that day, each on the newly republished file, section 19.11, with the
same items), ended in
SIGNOFF PASS: 1575 of 1575 arc items, 132 of
132 Liberty items, 48 of 48 logic items and the reference check at each corner
(184 s wall on four cores of a machine whose other four ran a characterisation).
Its arc items and median errors against the kit's tables at each corner are
given below; the constraint median is a figure only. The command does not judge
a missing recovery, so the left-out check of fast_1p65V_m40C shows only in
``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - corner
     - arc items
     - delay and slew median (entries, limit 25%)
     - constraint median (entries)
   * - slow_1p08V_125C
     - 261 of 261
     - 1.76% (3346)
     - 9.30% (3063)
   * - slow_1p35V_125C
     - 263 of 263
     - 1.62% (3296)
     - 12.34% (2687)
   * - typ_1p20V_25C
     - 264 of 264
     - 1.86% (3296)
     - 9.54% (3192)
   * - typ_1p50V_25C
     - 264 of 264
     - 1.62% (3326)
     - 12.76% (2890)
   * - fast_1p32V_m40C
     - 261 of 261
     - 1.91% (3390)
     - 10.79% (3117)
   * - fast_1p65V_m40C
     - 262 of 262
     - 1.68% (3270)
     - 11.98% (2143)

The medians of each cell, read from the command's ``reference.CORNER.csv`` as
\|ours − kit\| / kit, are given below for the corners beyond
slow_1p08V_125C (section 15 gives that one), delay and slew first, then
constraints, from the run above.

.. list-table::
   :header-rows: 1

   * - cell
     - slow_1p35V_125C
     - typ_1p20V_25C
     - typ_1p50V_25C
     - fast_1p32V_m40C
     - fast_1p65V_m40C
   * - sg13g2_dfrbp_1
     - 1.91%, 9.49%
     - 2.05%, 6.38%
     - 1.65%, 8.83%
     - 1.94%, 7.79%
     - 1.92%, 9.93%
   * - sg13g2_dfrbpq_2
     - 2.92%, 8.80%
     - 2.89%, 5.67%
     - 2.25%, 8.25%
     - 2.42%, 7.10%
     - 2.06%, 8.01%
   * - sg13g2_sdfbbp_1
     - 2.11%, 14.07%
     - 2.41%, 9.20%
     - 2.00%, 16.00%
     - 2.35%, 12.95%
     - 2.21%, 11.24%
   * - sg13g2_dlhq_1
     - 1.24%, 8.82%
     - 1.19%, 7.87%
     - 1.04%, 8.19%
     - 1.23%, 8.47%
     - 1.20%, 10.46%
   * - sg13g2_dllrq_1
     - 1.16%, 13.98%
     - 1.43%, 11.82%
     - 1.18%, 15.98%
     - 1.41%, 11.77%
     - 1.21%, 16.00%
   * - sg13g2_slgcp_1
     - 0.71%, 18.45%
     - 1.01%, 15.46%
     - 1.03%, 21.02%
     - 1.24%, 18.73%
     - 1.08%, 22.09%

The first run of the command on the two new files failed three arc items at
fast_1p32V_m40C, all on SET_B to Q_N of sg13g2_sdfbbp_1: the delay at 1.263 ns
and 23.4 fF (326.7 ps against 300.2 ps, 8.8%), the slew there (98.27 ps against
79.57 ps, 23.5%) and the slew between grid points at 57.6 ps and 31.2 fF
(78.04 ps against 73.96 ps). The table had taken the side states with RESET_B
held low, which the command does not time for a preset arc; the method now
times a clear or preset arc with every other asynchronous control released
(section 11), the SET_B arcs were characterised again at the three corners, and
the run above passed the same items (300.2 ps and 80.0 ps against 300.2 ps and
79.56 ps; 74.52 ps against 72.59 to 73.88 ps).

19.6 Paths and counter at each corner
-------------------------------------

The timed-path gate and the counter flow run at every written corner on its
committed library. ``cutoff-leakage-audit paths`` on 2026-12-21 gave the
arrivals below at the corners beyond slow_1p08V_125C (section 17), every pin
and edge within the gate's 10%; the rows of fast_1p32V_m40C, typ_1p20V_25C,
slow_1p35V_125C and typ_1p50V_25C come from its runs of 2026-12-22 on their republished files.

.. list-table::
   :header-rows: 1

   * - corner
     - capturing pin
     - edge
     - OpenSTA
     - ngspice
     - error
   * - fast_1p32V_m40C
     - s2/D
     - rise
     - 354.8 ps
     - 361.7 ps
     - 1.92%
   * - fast_1p32V_m40C
     - s2/D
     - fall
     - 330.6 ps
     - 333.9 ps
     - 1.00%
   * - fast_1p32V_m40C
     - s3/D
     - rise
     - 268.9 ps
     - 274.7 ps
     - 2.10%
   * - fast_1p32V_m40C
     - s3/D
     - fall
     - 254.8 ps
     - 257.7 ps
     - 1.13%
   * - typ_1p20V_25C
     - s2/D
     - rise
     - 536.9 ps
     - 547.8 ps
     - 1.99%
   * - typ_1p20V_25C
     - s2/D
     - fall
     - 490.2 ps
     - 495.3 ps
     - 1.03%
   * - typ_1p20V_25C
     - s3/D
     - rise
     - 405.1 ps
     - 415.1 ps
     - 2.41%
   * - typ_1p20V_25C
     - s3/D
     - fall
     - 376.3 ps
     - 381.5 ps
     - 1.35%
   * - slow_1p35V_125C
     - s2/D
     - rise
     - 538.6 ps
     - 547.1 ps
     - 1.56%
   * - slow_1p35V_125C
     - s2/D
     - fall
     - 495.5 ps
     - 499.0 ps
     - 0.70%
   * - slow_1p35V_125C
     - s3/D
     - rise
     - 407.7 ps
     - 415.3 ps
     - 1.83%
   * - slow_1p35V_125C
     - s3/D
     - fall
     - 385.6 ps
     - 388.7 ps
     - 0.81%
   * - typ_1p50V_25C
     - s2/D
     - rise
     - 358.8 ps
     - 364.4 ps
     - 1.53%
   * - typ_1p50V_25C
     - s2/D
     - fall
     - 327.9 ps
     - 330.2 ps
     - 0.69%
   * - typ_1p50V_25C
     - s3/D
     - rise
     - 273.2 ps
     - 278.0 ps
     - 1.73%
   * - typ_1p50V_25C
     - s3/D
     - fall
     - 255.3 ps
     - 256.7 ps
     - 0.55%
   * - fast_1p65V_m40C
     - s2/D
     - rise
     - 247.3 ps
     - 251.4 ps
     - 1.62%
   * - fast_1p65V_m40C
     - s2/D
     - fall
     - 231.0 ps
     - 233.2 ps
     - 0.94%
   * - fast_1p65V_m40C
     - s3/D
     - rise
     - 188.0 ps
     - 192.0 ps
     - 2.06%
   * - fast_1p65V_m40C
     - s3/D
     - fall
     - 179.4 ps
     - 181.4 ps
     - 1.08%

The paths took 14.3 to 21.4 s of ngspice CPU at each corner on 2026-12-21, and
9.0 to 10.3 s at the four corners republished on 2026-12-22.
``cutoff-leakage-audit counter`` on 2026-12-21 mapped the counter at each
written corner onto the same cells (eight sg13g2_dfrbpq_2 and the same logic
cells), and the fresh mapping equals the committed ``counter_mapped.v`` at all
six corners, so no corner keeps its own netlist. The rows of slow_1p08V_125C,
fast_1p32V_m40C, typ_1p20V_25C, slow_1p35V_125C and typ_1p50V_25C come from
its runs of 2026-12-22 on their republished files, whose mapping again equals the committed netlist. The worst
slacks, the power totals and the flip-flops' leakage against the hand sum are
given below.

.. list-table::
   :header-rows: 1

   * - corner
     - setup, recovery
     - hold, removal
     - internal, switching, leakage
     - flip-flop leakage, OpenSTA against hand sum
   * - slow_1p08V_125C
     - 7.8649 ns, 8.7736 ns
     - 0.3806 ns, 1.1718 ns
     - 15.921 µW, 1.287 µW, 31.90 nW
     - 22744.83 pW, 0.0000%
   * - fast_1p32V_m40C
     - 8.5311 ns, 8.9133 ns
     - 0.1638 ns, 1.0687 ns
     - 25.042 µW, 2.153 µW, 14.55 nW
     - 9392.99 pW, 0.0000%
   * - typ_1p20V_25C
     - 8.2989 ns, 8.8687 ns
     - 0.2414 ns, 1.1036 ns
     - 20.002 µW, 1.669 µW, 6.76 nW
     - 4488.18 pW, 0.0000%
   * - slow_1p35V_125C
     - 8.3091 ns, 8.8680 ns
     - 0.2482 ns, 1.1042 ns
     - 25.229 µW, 2.093 µW, 50.64 nW
     - 36018.47 pW, 0.0000%
   * - typ_1p50V_25C
     - 8.5511 ns, 8.9180 ns
     - 0.1658 ns, 1.0657 ns
     - 32.070 µW, 2.716 µW, 19.72 nW
     - 13223.89 pW, 0.0000%
   * - fast_1p65V_m40C
     - 8.6779 ns, 8.9403 ns
     - 0.1194 ns, 1.0488 ns
     - 41.222 µW, 3.518 µW, 60.55 nW
     - 40607.67 pW, 0.0000%

The leakage comparison reaches far enough at each corner: exchanging the most
probable state's ``when`` string with its twin of inverted Q moves the hand sum
by −3.72%, −1.57%, −2.07%, −3.70%, −2.24% and −2.29% in the order of the table,
past the 1% that the flow requires.

19.7 The overdrive corners
--------------------------

typ_1p50V_25C and fast_1p65V_m40C run the low-voltage devices above their
nominal 1.2 V. The method needed no change there: the kit's Liberty of both
corners gives the same thresholds (50%; 20 and 80%), the same
``TIMING_DELAY_7x7ds1`` and ``CONSTRAINT_4x4`` indices and its own supply and
temperature, which the decks take from it, and the kit's ``dont_use`` is the
same. In the tables of the publishing run (``cutoff-leakage-audit --jobs 8 run
--publish``, 2026-12-21) the fastest output edge is 8.0 ps from 20 to 80%
(fast_1p65V_m40C, 1 fF), against 10.4 ps at fast_1p32V_m40C, and the maximum time step of 4.3 ps at 1 fF
still resolves it: the command's items at 1 fF passed at that corner (SET_B to
Q rising at 96.6 ps and 1 fF, slew 9.50 ps in the table against 9.08 to 9.15 ps
in its own runs). The smallest delay is 30.3 ps (CLK to GCLK falling at
fast_1p65V_m40C), so no delay lies under the 2 ps floor. The leakage rises with
the supply: the counter's flip-flops leak 13.22 nW at typ_1p50V_25C against
4.49 nW at typ_1p20V_25C, and 40.61 nW at fast_1p65V_m40C against 9.39 nW at
fast_1p32V_m40C. The one check that misses, recovery of SET_B on the scan
flip-flop at fast_1p65V_m40C, is the table that grows the most at every corner
(section 19.4); it is steepest at the fastest corner, where the gate's rounds
end before it meets its bound, and the gate's rounds were not raised for one
corner, so the check is left out there.

19.8 CI
-------

CI characterises the sample at slow_1p08V_125C alone and signs off the library
at every written corner, with the paths and the counter at each. The tests, the
library's sign-off, the paths and the counter read only committed files, so
they run beside the sample's build (the audit stage), each in its own folder
under ``build/side/``; the sample's sign-off starts when they have ended,
because its faults copy the project and its build. ``bash .ci/run`` was run on
clean clones of 99c6817 (the code and libraries of this edition) on
2026-12-21, three ways: pinned to two otherwise idle cores (``taskset -c
0,1``, while the loaded run below used two other cores), on all eight cores of
the idle machine, and pinned to two cores that each also ran a busy loop. The
stages are given below, with the last run before the side stages and the gates
on grid lines beside them.

.. list-table::
   :header-rows: 1

   * - stage
     - two quiet cores
     - eight quiet cores
     - two loaded cores
     - two cores, six corners, before (511c7cf)
   * - install
     - 33 s
     - 31 s
     - 60 s
     - 72 s
   * - audit
     - 1557 s
     - 503 s
     - 2777 s
     - 1766 s
   * - tests, beside the audit
     - 144 s
     - 94 s
     - 93 s, after the audit
     - 89 s, after the audit
   * - sign-off of the library, beside the audit
     - 744 s
     - 146 s
     - 1012 s
     - 860 s, after the audit
   * - paths and counter, beside the audit
     - 179 s and 23 s
     - 107 s and 11 s
     - 191 s and 21 s
     - 128 s and 13 s, after the audit
   * - sign-off of the sample
     - 127 s
     - 118 s
     - 254 s
     - 224 s
   * - whole run
     - 1718 s
     - 653 s
     - about 3180 s
     - 3154 s

Both configurations ended in SIGNOFF PASS in every run, with 996 tests passed
and the one listed miss. The loaded run stopped at its tests, on a hand figure
of the clock gate's check that took the wrong edge's table (review row E5),
which was mended before the other two runs; its sample sign-off was then run on
the same build under the same load (SIGNOFF PASS, 254 s), and its whole run is
the sum of its stages. On two loaded cores the audit took 1.81 times as long as
on two quiet cores.

The budget is 28 minutes (1680 s) on two quiet cores, so that a load of 2.1
still ends within 60 minutes. CI misses it by 38 s, and it stands in
``signoff/pending``. The sample's timing takes about 784 s of the audit on two
cores (delay 122 s, constraints 563 s, internal power 99 s, in a run of those
stages alone), against 535 s before the gates on grid lines. The audit alone takes about
1170 s on two cores (its other stages 385 s in a run with the sample's timing
cached), and the side stages about 485 s alone; beside it they add about 390 s,
so they save about 100 s against running after it. The loaded run's whole
time of about 53 minutes stays within 60.

The command's time-outs were held against the loaded run's logs. The time from
a tool's command file to the end of its log, which includes any wait for a free
core and so is an upper bound, was at most 57 s for an operating-point deck of
the leakage comparison (time-out 3 minutes, with a retry of 10 minutes), 121 s
for an arcs deck and 149 s for the build of the doubled-length fault (60
minutes each), so ``patience`` is left at its default.

With four corners characterised again on 2026-12-22, ``bash .ci/run`` was run
on clean clones three more times: of 0da846b (slow_1p35V_125C republished)
pinned to two cores that ran nothing else while the machine's other six cores
ran a characterisation, the library's sign-off and the tests for most of its
time; of 4808ffd (all four republished corners and the code of this edition) on
all eight cores of the otherwise idle machine; and of 4808ffd pinned to two
otherwise idle cores (``taskset -c 0,1``) with the rest of the machine idle.
The stages are given below.

.. list-table::
   :header-rows: 1

   * - stage
     - two quiet cores, 4808ffd
     - eight quiet cores, 4808ffd
     - two cores beside six busy ones, 0da846b
   * - install
     - 30 s
     - 35 s
     - 33 s
   * - audit
     - 1779 s
     - 577 s
     - 1683 s
   * - tests, beside the audit
     - 142 s
     - 97 s
     - 145 s
   * - sign-off of the library, beside the audit
     - 757 s
     - 155 s
     - 739 s
   * - paths and counter, beside the audit
     - 189 s and 16 s
     - 111 s and 12 s
     - 175 s and 22 s
   * - sign-off of the sample
     - 153 s
     - 132 s
     - 137 s
   * - whole run
     - 1964 s
     - 745 s
     - 1855 s

Both configurations ended in SIGNOFF PASS in every run, with 1014 tests passed
(1012 at 0da846b) and the one listed miss. On two quiet cores CI took 1964 s, 284 s over the budget of 28 minutes (1680 s), against 1718 s before the four corners were characterised
again; the audit alone took 1779 s against 1557 s, on the same sample, so
part of the difference is the run-to-run spread of a shared machine. The
miss stands in ``signoff/pending``.

19.9 slow_1p08V_125C with the gates on grid lines
--------------------------------------------------

The six cells were characterised again at slow_1p08V_125C with the gates on
grid lines (sections 11 and 12), the trapezoid sum of the supply charge at the
15 ps cap and the step convergence (section 13.1), and the storage levels of
section 12, by ``cutoff-leakage-audit --build BUILD --jobs 6 run --rewrite
slow_1p08V_125C --publish`` from an empty build on 2026-12-21 (3484 s wall on
six of the machine's eight cores). Leakage and capacitance were measured at
all six corners and every committed library was read back against them; the
other five corners' libraries were left as they were. No part was left out.
The transients of each cell and kind are given below beside the committed run
of sections 11 and 12, with the maximum step of each kind. The CPU figures come
from a machine shared with a CI run on its other two cores.

.. list-table::
   :header-rows: 1

   * - cell
     - delay and slew, 4.3 to 15 ps (30 ps before)
     - constraints, 10 ps
     - input pins, 4.3 ps
     - step convergence, 1.075 to 3.75 ps
     - ngspice CPU, all kinds
   * - sg13g2_dfrbp_1
     - 1066 (554)
     - 4786 (2181)
     - 210 (210)
     - 182 (none)
     - 1049.6 s
   * - sg13g2_dfrbpq_2
     - 1014 (510)
     - 4678 (2235)
     - 210 (210)
     - 168 (none)
     - 952.4 s
   * - sg13g2_sdfbbp_1
     - 8000 (6280)
     - 41529 (24152)
     - 2856 (2856)
     - 1380 (none)
     - 13200.7 s
   * - sg13g2_dlhq_1
     - 676 (340)
     - 3959 (2647)
     - 56 (56)
     - 112 (none)
     - 412.8 s
   * - sg13g2_dllrq_1
     - 1352 (680)
     - 6415 (3699)
     - 154 (154)
     - 224 (none)
     - 793.3 s
   * - sg13g2_slgcp_1
     - 1407 (747)
     - 7522 (4141)
     - 203 (203)
     - 244 (none)
     - 1300.4 s
   * - all six
     - 13515 (9111)
     - 68889 (39055)
     - 3689 (3689)
     - 2310 (none)
     - 17709.2 s

The six cells take 88403 transients against 51855 before and the budget of
40000. The delay gate's population grew from 36 to 120 points per 7 x 7 table,
and the constraint gate's from 9 to 33 per 4 x 4 table. The constraints cost
most, because every split moves the interpolation over whole bands of a table,
so that up to 18 confirmed points of a table are gated again in the next round.

Every delay and slew table has the same index as in the committed file. The six
arcs that grow past the kit's 7 x 7 grow exactly as before (a load of 12.2 fF on
each, 6.6 fF too on CLK to Q_N fall of sg13g2_dfrbp_1, and one or two slews on
the other five), and no edge midpoint missed beyond them. On sg13g2_dfrbp_1 the
worst delay error now lies at an edge midpoint (16.82 ps of 20.37 ps, RESET_B to Q_N rise at
18.6 ps and 12.2 fF); the largest share of its limit over the six cells is
unchanged (26.65 ps of 27.67 ps, sg13g2_dllrq_1, RESET_B to Q fall at a
centre). At shared grid points the delay tables moved by at most 2.96 ps
(0.33%, CLK to Q rise of sg13g2_sdfbbp_1 at 18.6 ps and 108 fF) and the slew
tables by 0.52 ps, from the step's cap of 15 ps instead of 30 ps.

In the constraint gate, 834 unseen points missed over all rounds and 58 of the 63 tables gained points. The coordinate that the missed points hold most often is 267.5 ps (381 of their 1668 coordinates), the midpoint of the kit's first slew interval, where the tables bend most. 45 tables end with an index that differs from the committed one. ``cutoff-leakage-audit
compare`` of the committed file before this run against the new one found
every shared grid point within 0.44 ps (hold of D rising on sg13g2_dllrq_1 at
143.0 and 889.7 ps). At 217 points of the new indices that the old tables
lacked, the old table's interpolation lies outside the bound of the new value,
101 of them below it (optimistic for a setup, hold, recovery or removal). The
largest share of the bound is 4.3 times (8.84 ps against 2.04 ps, hold of SCE
rising on sg13g2_sdfbbp_1 at 889.7 and 2507.4 ps) and the largest difference
23.17 ps (setup of D falling on sg13g2_dlhq_1 at 18.6 and 143.0 ps, where the old
table was 151.0 ps against 127.8 ps). The worst unseen error of each cell
against its limit is 1.10 ps of 2.00 ps (sg13g2_dfrbp_1), 1.38 of 2.00 ps
(sg13g2_dfrbpq_2), 15.71 of 16.45 ps (sg13g2_sdfbbp_1), 6.36 of 9.02 ps
(sg13g2_dlhq_1), 7.02 of 9.06 ps (sg13g2_dllrq_1) and 4.47 of 5.83 ps
(sg13g2_slgcp_1).

Every one of the 33 output power tables passed the step convergence, the worst
at 0.153% (CLK to Q fall_power of sg13g2_dfrbp_1 at 96.6 ps and 39 fF, 15 ps).
Against the committed file the output energies moved by at most 2.94%
(RESET_B to Q rise_power of sg13g2_dllrq_1 at 18.6 ps and 300 fF, 6.264 fJ to
6.080 fJ) and the input pins' by at most 2.72% (GATE rise_power of
sg13g2_slgcp_1 when ``CLK&!SCE&!GCLK`` at 18.6 ps, 0.353 fJ to 0.363 fJ).

19.10 fast_1p32V_m40C and typ_1p20V_25C with the gates on grid lines
--------------------------------------------------------------------

The six cells were characterised again at fast_1p32V_m40C and typ_1p20V_25C
with the gates on grid lines, the converged energy and the storage levels of
section 12, each by ``cutoff-leakage-audit --build BUILD --jobs 4 run --rewrite
CORNER --publish`` from an empty build on 2026-12-22, on four cores each of the
machine's eight (5392 s wall at typ_1p20V_25C, 4622 s at fast_1p32V_m40C up to
the stop below). The run at fast_1p32V_m40C stopped in the power stage, where
the CLK to Q rise_power of sg13g2_dfrbpq_2 missed its step convergence by
1.017%, and the refinement of section 13.1 was built for it (review rows F1,
F2, Z7 and Z8). The run at typ_1p20V_25C ended with every table written and
failed only because ``signoff/pending`` still listed the four CLK tables of
sg13g2_dfrbp_1 left out before, which were removed. Both runs were then made
again on their own session caches, and the published files come from one run of
both corners, ``run --rewrite fast_1p32V_m40C,typ_1p20V_25C --publish``, on
the union of those caches at the committed code, in which no transient was
simulated. Leakage and capacitance were measured at all six corners and every
committed library was read back against them; the other four corners' files
were left as they were. No cell, arc or check was left out at either corner.

The transients and ngspice CPU of each cell and kind are in section 19.3, with
the committed run before them. They are those of the first run at each corner,
except at fast_1p32V_m40C for the internal power of sg13g2_dfrbpq_2, which
comes from ``cutoff-leakage-audit --build BUILD --cells sg13g2_dfrbpq_2 --corners
fast_1p32V_m40C --jobs 2`` ``states``, ``measure``, ``timing`` and ``power``
from an empty build at the committed code: 210 transients for the input pins
(56.1 s) and 282 for the step convergence (129.1 s), of which 86 are the
refinement at 2.15 to 7.5 ps and its own convergence. That run gave the same
tables as the published file, value for value. The six cells take 93454
transients at fast_1p32V_m40C and 93128 at typ_1p20V_25C, against 59754 and
56332 before and the budget of 40000.

The gates added points as given below. A missed point is an edge midpoint
where it lies on a grid line of the index of its round, and a centre where it
lies off both; the counts are over every round, including points gated again
after a split moved the interpolation around them, as the timing and
constraints stages log them.

.. list-table::
   :header-rows: 1

   * - corner
     - delay and slew: tables, points added
     - delay and slew: missed at edge midpoints, at centres
     - constraints: tables that gained points
     - constraints: missed at edge midpoints, at centres, pulse-width midpoints
     - constraint coordinate missed most often
   * - fast_1p32V_m40C
     - 9 of 33, 19
     - 35, 21
     - 62 of 63
     - 1036, 414, 26
     - 143.0 ps (607 of 1890 off-grid coordinates)
   * - typ_1p20V_25C
     - 8 of 33, 12
     - 38, 22
     - 59 of 63
     - 881, 314, 15
     - 267.5 ps (492 of 1524)

At fast_1p32V_m40C every delay table has the same index as before the gates
on grid lines. At typ_1p20V_25C two more tables grew, each by a load of
12.2 fF: CLK to Q rise of sg13g2_dfrbp_1 and RESET_B to Q rise of
sg13g2_dllrq_1, at the slowest slew (2507.4 ps) in both, where the missed point
was an edge midpoint along the load axis. Every load added at either corner is
12.2 fF or 6.6 fF, at the light end of the index. Most missed
constraint points lie on a grid line: the bend that the centres could not see
(section 11). The coordinates missed most often, 143.0 ps and 267.5 ps, are the
midpoints of the kit's first slew interval and of its first half, where the
tables bend most.

``cutoff-leakage-audit compare`` of each committed file before these runs
against the new one is summed up below: the shared grid points, and the points
of the new indices that the old tables lacked, where the old table's
interpolation lies outside the bound of the new value (below it is optimistic
for a setup, hold, recovery or removal).

.. list-table::
   :header-rows: 1

   * - corner
     - tables whose index changed
     - worst shared point
     - new points outside the old table's bound, of them optimistic
     - largest share of the bound
     - largest difference
   * - fast_1p32V_m40C
     - 36 of 63
     - 0.47 ps (removal of SET_B on sg13g2_sdfbbp_1 at 516.4 and 143.0 ps)
     - 147, 77
     - 3.6 times (setup of D falling on sg13g2_dlhq_1 at 18.6 and 143.0 ps, 67.2 ps in the old table against 57.1 ps, bound 2.85 ps)
     - 16.05 ps (setup of D rising on sg13g2_dllrq_1 at 143.0 and 2507.4 ps, 273.1 ps against 257.1 ps)
   * - typ_1p20V_25C
     - 44 of 63
     - 0.40 ps (setup of D falling on sg13g2_dlhq_1 at 1885.2 and 1263.0 ps)
     - 162, 72
     - 3.0 times (setup of D rising on sg13g2_dfrbpq_2 at 703.0 and 2507.4 ps, 41.3 ps against 48.7 ps, bound 2.43 ps, optimistic)
     - 16.18 ps (setup of SCE rising on sg13g2_sdfbbp_1 at 516.4 and 143.0 ps, 284.9 ps against 268.8 ps)

Every output power table passed the step convergence. The worst at
fast_1p32V_m40C is 0.956% (GATE to Q rise_power of sg13g2_dlhq_1 at 96.6 ps and
39 fF, 15 ps), after the one refinement (CLK to Q rise_power of sg13g2_dfrbpq_2,
1.017% at 15 ps, 0.255% at 7.5 ps), and at typ_1p20V_25C 0.344% (CLK to GCLK
rise_power of sg13g2_slgcp_1 at 18.6 ps and 23.4 fF, 11.02 ps). The CLK
internal power of Q and Q_N of sg13g2_dfrbp_1 at typ_1p20V_25C is written again,
and its four rows left ``signoff/pending``. Against the committed files the
output energies moved by at most 14.84% at fast_1p32V_m40C (GATE to Q
rise_power of sg13g2_dlhq_1 at 174 ps and 108 fF, 19.613 fJ to 22.523 fJ) and
6.70% at typ_1p20V_25C (RESET_B to Q rise_power of sg13g2_dllrq_1 at 18.6 ps
and 180 fF, 8.165 fJ to 7.617 fJ). The point of 14.84% lies between the loads
that the step convergence holds, so it was run again alone at a quarter of its
step and at a sixteenth: 22.366 fJ at 3.75 ps and 22.357 fJ at 0.9375 ps, 0.70%
and 0.74% from the written value, so the committed table was 12% low there,
from ``meas integ`` at a 30 ps step. The input pins' energies moved by at most
0.043 fJ (GATE rise_power of sg13g2_slgcp_1 when ``CLK&!SCE&!GCLK`` at 18.6 ps,
−0.0561 fJ to −0.0129 fJ at fast_1p32V_m40C) and 9.39% at typ_1p20V_25C (the
same group, 0.194 fJ to 0.212 fJ).

No delay or slew entry lies under 2 ps at either corner; 25 of 3117 constraint
entries do at fast_1p32V_m40C and 16 of 3192 at typ_1p20V_25C (section 19.4).
The command's arc items, the medians and the paths and counter at both corners
are in sections 19.5 and 19.6: the delay and slew median rose from 1.73% to
1.91% at fast_1p32V_m40C and from 1.71% to 1.86% at typ_1p20V_25C, and the
constraint median fell from 12.37% to 10.79% and from 10.13% to 9.54%.

19.11 slow_1p35V_125C and typ_1p50V_25C with the gates on grid lines
--------------------------------------------------------------------

The six cells were characterised again at slow_1p35V_125C with the gates on
grid lines, the converged energy with its refinement and the storage levels of
section 12, by ``cutoff-leakage-audit --build BUILD --jobs 4 run --rewrite
slow_1p35V_125C --publish`` from an empty build on 2026-12-22 at the code of
section 19.10 (5410 s wall on four cores of the machine's eight, the other four
running another corner). Leakage and capacitance were measured at all six
corners and every committed library was read back against them; the other
files were left as they were. No cell, arc or check was left out, and no power
table needed a refinement. The transients and CPU of each cell and kind are in
section 19.3: 84187 in all (delay 13699, constraints 64461, input pins 3689,
step convergence 2338) against 52315 before and the budget of 40000, and
19316 s of ngspice CPU.

The gates added points at 7 of the 33 delay tables (11 points: loads of 12.2 fF
and 6.6 fF, and slews of 951.9 and 1885.2 ps on the SET_B arcs of
sg13g2_sdfbbp_1 and the clear arc of sg13g2_dllrq_1; 6 tables and 10 points
before) and at 59 of the 63 constraint tables.
The delay gate missed 37 edge midpoints and 22 centres over its rounds, the
constraint gate 787 edge midpoints, 282 centres and 17 pulse-width midpoints;
the coordinate missed most often is 267.5 ps (471 of 1368 off-grid
coordinates).

``cutoff-leakage-audit compare`` of the committed file before this run against
the new one: 35 of the 63 constraint tables changed their index, and at 133
points of the new indices the old table's interpolation lies outside the bound
of the new value, 75 of them below it (optimistic). The largest share of the
bound is 3.2 times and the largest difference 20.16 ps, both on setup of SCD
rising on sg13g2_sdfbbp_1 at 18.6 ps SCD slew (130.9 ps in the old table against
112.7 ps at 267.5 ps CLK slew, bound 5.63 ps; 147.1 ps against 126.9 ps at
143.0 ps). One shared grid point differs by more than the 0.5 ps that
``compare`` asks: recovery of SET_B against CLK on sg13g2_sdfbbp_1 at 1574.1
and 703.0 ps, 1.02 ps apart. The searches reach 0.5 ps from either side, so two
runs may differ by up to 1 ps at a point whose trials were placed differently.

Every output power table passed the step convergence at its first step, the
worst at 0.397% (CLK to Q fall_power of sg13g2_dfrbpq_2 at 96.6 ps and 39 fF,
15 ps). Against the committed file the output energies moved by at most 6.01%
(RESET_B to Q rise_power of sg13g2_dllrq_1 at 18.6 ps and 108 fF, 10.188 fJ to
9.575 fJ) and the input pins' by at most 5.26% (GATE rise_power of
sg13g2_slgcp_1 when ``CLK&!SCE&!GCLK`` at 18.6 ps, 0.407 fJ to 0.428 fJ). The
command's arc items (263 of 263), medians (1.62% for delays and slews against
1.51% before, 12.34% for constraints against 13.28%), paths and counter are in
sections 19.5 and 19.6.

typ_1p50V_25C was characterised again the same way, from an empty build on the
same day and at the same code (5835 s wall on four cores). That run wrote every
table but left out setup of SCE against CLK on sg13g2_sdfbbp_1: one trial of
its gate asked ngspice for a storage node's level 0.6 ns after its crossing,
and that time (1.1813367 ns) was written to six digits as the stop of the run,
1.18134 ns, where ngspice has no value. Such a read is no longer asked for
(``tests/test_search_measure.py::test_read_written_as_the_stop_is_not_asked_for``),
and the run was made again on its own cache at that code (189 s on six cores,
775 constraint transients and 170 of the step convergence simulated again), with
nothing left out. No deck whose reads all lay before the stop changed, so every
other search is the same. The six cells take 89654 transients (delay 13473,
constraints 69783, input pins 3689, step convergence 2709) against 54717
before, and 19929 s of ngspice CPU.

At typ_1p50V_25C the two CLK to Q tables of sg13g2_dfrbpq_2 missed their step
convergence at 15 ps (rise_power 1.450%, fall_power 1.106%, both at 96.6 ps and
39 fF) and passed after one refinement at 7.5 ps (0.284% and 0.269%); the
worst table then is 0.961% (CLK to Q fall_power with SCE high of
sg13g2_sdfbbp_1 at 96.6 ps and 39 fF, 15 ps). The gates added points at 9 of
the 33 delay tables (15 points, as before) and at 60 of the 63 constraint
tables, missing 38 edge midpoints and 25 centres of the delay tables and 935
edge midpoints, 376 centres and 23 pulse-width midpoints of the constraint
tables; 3 missed constraint points could not be placed from the log, because
the index of their round is not written there. The coordinate missed most
often is 143.0 ps (556 of 1710). Against the file before, 38 constraint tables
changed their index, every shared grid point lies within 0.43 ps, and at 138
new points the old table lay outside the new value's bound, 59 of them below
it; the largest share of the bound is 3.6 times and the largest difference
13.05 ps, both on setup of D falling on sg13g2_dlhq_1 (66.1 ps in the old table
against 56.0 ps at 18.6 and 143.0 ps, bound 2.80 ps; 174.0 ps against
160.9 ps at 143.0 and 2507.4 ps). The output energies moved by at most 10.49%
(GATE to Q rise_power of sg13g2_dlhq_1 at 174 ps and 108 fF, 26.681 fJ to
29.478 fJ, the point of 14.84% at fast_1p32V_m40C) and the input pins' by at
most 0.053 fJ (the GATE group of sg13g2_slgcp_1 of section 19.10, 0.153 fJ to
0.206 fJ). The command's arc items (264 of 264), medians (1.62% against 1.43%
before, 12.76% for constraints as before, over 2890 entries against 2302),
paths and counter are in sections 19.5 and 19.6.

20. Not built yet
=================

``signoff/pending`` holds the parts of the requirements that are not built: the
later release (all MOS corners in the leakage measurement, the hv cells, and
the thermal solver over a placed block), each under its own key. It also holds
the one written corner not yet characterised again with the gates on grid
lines and the converged energy (fast_1p65V_m40C), the part left out of the committed library with
its measured error (recovery of SET_B on sg13g2_sdfbbp_1 at fast_1p65V_m40C,
section 19.4), the budgets that are not met (sections 4, 19.2 and 19.8), and one
listed miss of the tests: at -40 °C a state of sg13g2_dfrbp_1 measured alone
and inside its session differs by one count in the sixth printed digit
(4.6e-6), over the 1e-6 its test asks (review row I2). ``make test`` prints the list.
