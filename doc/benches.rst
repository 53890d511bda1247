Benches
=======

Each bench of ``rfia`` is an ngspice deck or a Tcl command that writes its own
deck, listed as a ``[[bench]]`` of ``signoff/rfia.toml``. signoff runs it at
every corner of the limits, at -40, 27 and 125 degC and at 1.62 and 1.98 V,
gives it the models and the netlist of the cells, and judges what it prints as
``name = number`` in the unit of the row. Until the block is drawn, the rows
are judged on the schematic (the item ``ROW/schematic``). While you work on a
bench, ``signoff sim signoff/rfia.toml BENCH --schematic --corner tt`` prints
what it prints at one corner.

Every bench drives the block at its operating point: the inputs at 0.30 V,
``vocm`` at 0.90 V, 2 pF from each output to ``vss`` and the chopper clock at
full swing. A bench that holds the chopper runs once in each phase and prints
the figure of each.

============ ============================== ========= ==========================================
Bench        Analysis                       Figure    Row
============ ============================== ========= ==========================================
``supply``   transient, chopper running     idd_ua    supply_current, max 60 uA
``ac``       AC at 100 Hz, each phase held  gain_db   gain, 19.5 to 20.5 dB
``startup``  transient from a supply ramp   start_us  startup, max 100 us
``loop``     Tian's method, each phase held pm_deg,   phase_margin and cm_phase_margin,
                                            cm_pm_deg min 60 deg
``noise``    .noise 1 Hz to 1 kHz, each     vn_uv     noise, max 8 uVrms
             phase held
``cmrr``     AC at 50 kHz, each phase held, cmrr_db   cmrr, min 60 dB, 30 samples at
             differential and common mode             each of 7 corners
``thd``      transient, chopper running,    thd_pct   thd (30 samples) and thd_corners,
             one tone at 51 kHz                       max 1 %
============ ============================== ========= ==========================================

Operating point
---------------

The res_xhigh_po body grows with the voltage across it, so the block has a
second, non-physical DC solution with the summing nodes thousands of volts
away, and ngspice can converge on it without an error (``doc/traps.rst``).
Every bench therefore sets ``.nodeset`` on the outputs (0.9 V), the summing
nodes ``sp`` and ``sn`` (0.35 V) and the chopped nodes ``ca`` and ``cb``
(0.3 V). These nets are named in the top cell, so the same lines serve the
extracted netlist.

Supply
------

``rfia/benches/supply.tcl`` holds the chopper in each phase and takes an
operating point in each, phase a with ``chop`` at the supply and ``chopb`` at
0, then phase b the reverse. The figure ``idd_ua`` is the mean of the two
currents drawn from ``vdd``, which is what a running chopper with a 50 % clock
draws. The clock crosses mid-supply exactly half a period apart, so each
10 ns edge is split at its midpoint, half to each phase, and the current that
flows while both switch pairs are partly on is left out. The bench also
prints each phase's current (``idd_a_ua`` and ``idd_b_ua``), and it fails when
either phase leaves the outputs more than 0.25 V from ``vocm`` or when a phase
line is missing or garbled. The deck sets ``.option gmin=1e-15``, because at
ff, res high, cap high, -40 degC and 1.98 V the transient that the bench used
to run stopped at the first chopper edge under signoff's ``hsa`` mode.

``make supply-op`` holds the operating points against the running chopper
and keeps its output in ``doc/runs/supply_op.txt``. At every corner at
27 degC and at both supplies, the same deck also runs the chopper at 50 kHz
(10 ns edges) from its operating point to 80 us, and the supply current is
averaged over the three whole periods after the first by the trapezoid rule
on ngspice's own time points, with a maximum step of 100 ns and of 25 ns. The
target fails when the held figure misses the 25 ns transient by 0.1 % or more
at any point. In its run of 2026-12-21 at commit 2dddff8 the largest
difference was -0.0004 % (fs_cold, 1.62 V, 23.6609 uA held against
23.6610 uA running), and the 100 ns transient agreed with the 25 ns one
within 0.0001 % at every point:

========= =========== =========== =========== ===========
Corner    Held,       Running,    Held,       Running,
          1.62 V      1.62 V      1.98 V      1.98 V
========= =========== =========== =========== ===========
tt        23.6045 uA  23.6045 uA  24.9733 uA  24.9733 uA
ss_hot    20.3451 uA  20.3451 uA  21.5352 uA  21.5352 uA
ss_cold   27.9077 uA  27.9077 uA  29.5170 uA  29.5170 uA
ff_cold   28.0628 uA  28.0628 uA  29.6733 uA  29.6733 uA
ff_hot    20.4747 uA  20.4747 uA  21.6667 uA  21.6668 uA
sf_cold   23.5457 uA  23.5457 uA  24.9312 uA  24.9312 uA
fs_cold   23.6609 uA  23.6610 uA  25.0156 uA  25.0156 uA
========= =========== =========== =========== ===========

The rule for a transient's step allows a hundredth of the row's 60 uA
(0.6 uA) and a tenth of the 5 % to which ``doc/measured.rst`` holds the
supply against the model (0.5 %), and the held figure stays within 0.0004 %
of the running chopper (0.0001 uA against the 60 uA row), so the bench runs
no transient. Both phases draw the
same current to four decimals at every point, so the figure does not hang on
the split of the edges. One run of the bench at tt, 27 degC and 1.8 V took
0.5 to 0.6 s alone on one core, against 2.2 to 2.5 s for the former
transient bench, in two rounds of each on 2026-12-21 at commit 6838f47. Both
read 24.3093 uA.

``tests/study_steps.tcl`` runs the deck once at tt, 27 degC, 1.8 V with both
the held phases and the running chopper and holds the two within 0.1 %. It
also checks the reading of the phase lines (a missing, doubled, garbled or
unparsed line fails), the common-mode guard just inside and just outside
0.25 V on both sides, and the agreement just inside and just outside 0.1 %
in both directions.

The bias resistor keeps its 25 degC value in ngspice, so this bench reads the
current that a flat resistor gives. The design-review check of finding 4 runs
the same bench on a copy of the netlist with the card's coefficient (see
``doc/design_review.rst``). Run with the held phases (``make check-card-tc``
of 2026-12-21 at commit f99b34b), it gave the figures of its record in
``doc/runs/card_tc_supply.txt``, made with the transient bench, within
0.0001 uA at all 25 points, and it took 6.5 s on two cores.

Gain
----

``rfia/benches/ac.sp`` drives the inputs differentially with 1 V of AC and
prints the differential output at 100 Hz in dB, once with ``chop`` high and
once, after an ``alter`` of both clock sources, with ``chopb`` high.

Start-up
--------

``rfia/benches/startup.tcl`` first takes the operating point at full supply,
where the voltage on the bias resistor (``vres``) gives the known bias
current. It then ramps ``vdd``, ``vocm``, the inputs and ``chop`` from zero
over 10 us with no initial solution (``uic``) and runs to 310 us, 300 us past
the end of the ramp, with the chopper held, a maximum step of 200 ns and a
print step of 20 ns. The figure is the last time after the ramp at which
``vres`` lies outside 5 % of its operating value, with the crossing into the
band interpolated, or 0 when it never leaves the band after the ramp. The bench fails when the record ends outside the band, so a bias
that dies once the start-up circuit lets go cannot pass. It also fails when
the operating value is under 5 mV (about 0.1 uA, where the design gives about
1 uA), because a dead bias has no band to settle into.

The steps come from ``make startup-step`` (``doc/runs/startup_step.txt``).
The figure reads 0 at every point of the row, so the target first runs the
bench at all 42 points and takes as the worst the one where ``vres`` enters
its band last, counted from the start of the ramp. It then runs maximum steps
from 50 ns to 6.4 us at tt, 27 degC, 1.8 V and at that point, at a 20 ns
print step, and print steps from 20 ns to 5.12 us at the chosen maximum step.
A step passes when the start-up time moves by less than 1 us (a hundredth of
the 100 us row) against a run at a quarter of the step. No other check reads
the figure.

In the run of 2026-12-21 at commit 67334c4 every point of the survey, at the
bench's 200 ns step, read 0 us, and the worst point was ss_hot, -40 degC,
1.62 V, where ``vres`` entered its band last. The start-up time read 0 in
every run of the study, so every step passed, up to the largest tried
(6.4 us, with print steps up to 5.12 us), and the entry time, which the rule
does not judge, moved by less than 0.4 us between any two steps.

The bench still keeps its 200 ns step and 20 ns print step, because the
study's two points do not show how the ramp lands at the others. At 800 ns,
which passed the study, the sign-off of ``.ci/run`` on clean clones of
commit 9e7f7f5 (two runs, each held to two cores) found two points latched:
at ff_cold, -40 degC, 1.98 V the outputs ended at a common mode of 2.715 V,
and at fs_cold, -40 degC, 1.98 V at -0.650 V. Both lie outside the rails, the
non-physical solution of the Traps chapter, and the bench's guard on the
output common mode failed both runs. At 200 ns all 42 points start cleanly,
in the survey above and in every sign-off so far. At the chosen steps the
figure is 0 at every point, under the study's 1 us resolution, so the row is
quoted as under 1 us against its 100 us limit.

The start-up circuit is needed. On copies of the schematic without the pull
device (``XN4``), run through the same bench with the headers of the sign-off
run, the bias stayed dead at tt, 27 degC, 1.62 V (``vres`` ended at 0.78 uV)
and at ss_hot, -40 degC, 1.62 V (4.9 nV), and at ff_cold, 125 degC, 1.98 V it
crept up from leakage in 78 us.

Noise
-----

``rfia/benches/noise.tcl`` holds the chopper in each phase in turn (phase a
with ``chop`` at the supply and ``chopb`` at 0, phase b the reverse) and runs
``.noise`` of the differential output ``v(outp,outn)`` from 1 Hz to 1 kHz at
20 points a decade. The inputs are driven by one source through two
controlled sources of +0.5 and -0.5 around 0.30 V, so ngspice refers the
output to the differential input. The input-referred density is integrated
with each segment taken as a power law between its end points, the rule that
ngspice uses for its own totals, and the figure is the square root of the
integral. At tt, 27 degC and 1.8 V the integral at 20 points a decade is
within 0.01 % of the one at 200 points and of ngspice's own total.

The raw file of each phase holds 1468 vectors, of which the bench keeps the
206 device totals and the three spectra, so it names each vector before it
copies any values. Reading every vector took about 1 s a file, half of a
run. The sign-off of ``.ci/run`` on a clean clone of commit 5286ae6, held to two
cores (``taskset -c 0,1``) on 2026-12-21, judged every row at all its points
and samples on the schematic, and each met its limit. Its rows took 754 s.
Against the run of commit e764c67, at the former steps and before the supply
bench read the held phases, the gain, noise, CMRR and loop figures are the
same at every point, the supply current moved by at most 0.0006 % at six of
the 42 points, and only the distortion rows moved, as the distortion
section gives.

The tables then took the overlap capacitances, and C2 grew from 10.15 to
10.37 um square. The sign-off ``signoff run signoff/rfia.toml`` (``make
signoff``) of 2026-12-21 at commit ab3f536, on six cores (``taskset -c
0-5``), again met every row at all its points and samples on the schematic.
Its rows took 470 s. Against the run of 5286ae6 the least and greatest
differential phase margins rose by 1.2 and 1.4 deg, the common-mode margin
kept its range, the distortion fell by up to 5 %, and the gain, supply,
noise and CMRR figures moved by at most 0.13 dB or 0.1 %:

=================== ============ ======================================== ==================
Row                 Worst        Point or sample                          Range
=================== ============ ======================================== ==================
gain                19.974 dB    ss_cold, 125 degC, 1.62 V                19.974 to 19.984
supply_current      38.98 uA     ff_cold, 125 degC, 1.98 V                15.97 to 38.98
noise               5.99 uVrms   ss_hot, 125 degC, 1.62 V                 5.28 to 5.99
cmrr                66.02 dB     ff_hot, sample 20                        66.02 to 104.50
thd                 0.00332 %    tt, sample 9                             0.00261 to 0.00332
thd_corners         0.00625 %    ss_hot, -40 degC, 1.62 V                 0.00093 to 0.00625
phase_margin        87.61 deg    ss_cold, -40 degC, 1.62 V                87.61 to 96.16
cm_phase_margin     70.10 deg    ss_cold, -40 degC, 1.62 V                70.10 to 76.60
startup             0 us         every point                              0
=================== ============ ======================================== ==================

The start-up reads 0 us because at every point the bias current enters its
band before the ramp ends and stays in it (at ss_hot, -40 degC and 1.62 V it
overshoots by 6 % at 9.2 us and is back in the band by 9.8 us), and the
outputs end within 0.25 V of ``vocm``. Both chopper phases gave the same
gain, noise and margins at every point, and signoff keeps one value where
both print the same number. ``doc/measured.rst`` sets each figure beside the
closed-loop model's prediction.

Time budget
-----------

The sign-off costs the number of ngspice runs of every row and fault times
the seconds of one run, and ``make budget`` measures both. It times one run
of every bench alone on one core (``CORE``, 1 by default) with ``signoff sim
signoff/rfia.toml BENCH --schematic --corner C --at temp=T --at vdd=V -j 1``,
adding ``--samples 0`` for a bench with sampled rows. Each bench is timed at
tt (27 degC, 1.8 V) and at its slowest point, which is taken from the run
folders of a full sign-off (``RUNS``, by default ``build/signoff/rfia/spec``
after ``signoff run``) as the folder with the longest time from its
``cells.spice`` to its last file. A sampled folder is repeated at its corner
without mismatch. Each ``signoff sim`` command spends about 1.3 s before its
run, which a full sign-off spends once, so a run counts the seconds of its
run folder, the larger of those at tt and at the slowest point. The start is
given beside it. The number of runs is computed from the limits file and
``signoff/rfia.toml`` with the project's limits reader. A fault that names a
row runs that row on the patched block, and a fault that runs a command runs
it on a clean and on a patched copy. A command without a bench (``make
proof``, ``make guard-ring``) is timed whole with ``JOBS=1``.

The target also reads the closing table of step times and signoff's check
lines from the log of a ``.ci/run`` (``CI_LOG``), and it fails without one.
The extracted column repeats the timing on the stand-in ``STANDIN``
(``build/standin/rfia.toml``, written by ``make standin``), the drawn pair
extracted with RC and the resistor array with C by ``signoff extract`` and
the other cells finger by finger. A bench that fails on the stand-in is
given as failing, with the time that it took. While the stand-in does not
exist, the column reads 'not run' and the target says so. The results are
kept in ``doc/runs/budget.txt``, and ``make budget-table`` writes the tables
below from that file:

.. code-block:: sh

   make standin
   taskset -c 1 make budget CORE=1 CI_LOG=ci.txt RUNS=build/signoff/rfia/spec
   make budget-table

.. Generated by make budget-table (rfia/budget.tcl) from doc/runs/budget.txt, not edited by hand

The run ``make budget CORE=7 RUNS=build/budget/ci_runs CI_LOG=build/budget/ci_log.txt STANDIN=build/standin/rfia.toml`` of 2026-12-21 16:06 UTC at commit e6e4468 gave these times (``doc/runs/budget.txt``):

=========================  =================================================================  ====  =============  ===========  ==================
Bench or fault             What runs                                                          Runs  Seconds a run  CPU seconds  Extracted, s a run
=========================  =================================================================  ====  =============  ===========  ==================
``supply``                 every corner, temperature and supply                               42    2.2            34           2.8
``startup``                every corner, temperature and supply                               42    8.0            284          34.1
``ac``                     every corner, temperature and supply                               42    2.5            43           2.9
``loop``                   every corner, temperature and supply                               42    3.7            93           fails after 1.8 s
``noise``                  every corner, temperature and supply                               42    4.2            116          fails after 1.7 s
``cmrr``                   30 samples at each of 7 corners                                    210   2.7            270          4.2
``thd``                    30 samples at tt and every corner, temperature and supply          72    38.2           2684         193.3
``guard_ring``             make guard-ring, clean and patched                                 2     2.8            6            no netlist
``table_axes``             make proof, clean and patched                                      2     138.5          277          no netlist
``feedback_resistor``      the gain row on the patched block                                  42    1.0            43           2.9
``pair_width``             the noise row on the patched block                                 42    2.8            116          fails after 1.7 s
``pair_width_prediction``  the noise bench of make check-noise-prediction, clean and patched  84    2.8            231          fails after 1.7 s
=========================  =================================================================  ====  =============  ===========  ==================

Planned benches, estimated:

==========  ===============  ====  =============  ===========  ======================================================================================
Bench       Row              Runs  Seconds a run  CPU seconds  Basis
==========  ===============  ====  =============  ===========  ======================================================================================
``demod``   conversion_gain  7     25.0           175          two such transients, at +A and at -A
``zin``     zin              7     12.3           86           one 120 us transient at 100 ns with the chopper running, a third of a thd run's points
``offset``  offset           30    1.0            31           one ac run, an operating point and an AC point in each phase, for one operating point
==========  ===============  ====  =============  ===========  ======================================================================================

Predicted CI time on 2 cores:

=========================================================  =======
Part                                                       Seconds
=========================================================  =======
CI steps outside make: signoff                             386
Signoff checks other than spec and faults                  16
Rows and faults, CPU seconds                               4197
Signoff's start of each timed run, not in the CPU seconds  934
Rows and faults on 2 cores                                 2098
Predicted total on 2 cores                                 2500
CI total in the log                                        1379
=========================================================  =======

.. End of the part generated by make budget-table

The prediction adds the CI steps outside ``make: signoff``, signoff's other
checks (lock, DRC, extraction and LVS) as the log gives them, and the CPU
seconds of the rows and faults over 2. A fault's seconds leave out its build
and the copy of the project. The area row reads the layout's bounding box and
runs no simulation. The zin and demod benches are estimated from the
distortion run, since each is a transient of about 120 us at a 100 ns step
with the chopper running, about a third of a distortion run's time points,
and the demod bench runs it at +A and at -A. The offset bench needs one
operating point, and the ac run, which takes an operating point and an AC
point in each phase, bounds it.

Every run of a bench is counted at the larger of its two timed points, so
the prediction bounds the CI run from above. In the run above it predicts
2500 s against the 1379 s of the CI run whose log it read. Most of the
difference is the distortion bench, whose slowest point (ff_hot, -40 degC,
1.98 V, 38.2 s alone on one core) takes about three times the 13 s of its
median run in that sign-off. A slow folder of the full run need not be a slow
point: the slowest ac folder (6.2 s) was the first run of that sign-off, and
the same point alone took 2.5 s. The times of one run also move with the
host. The same distortion deck at ff_hot took 27 s in the CI run, 50 s and
then 29 s alone on one core in the hour after it.

The stand-in does not fit the budget. Its runs take 1.2 to 10 times as long
as the schematic's (the distortion run 193 s at ff_hot against 37 s, the
start-up run 34 s against 7 s), and the loop and noise benches fail on it
until the fixes of findings L1 and L2 of the design review.
``doc/runs/standin_budget.txt`` costs the rows on it at 117 to 132 minutes
on two cores against the 16 of the plan, so the top cell must be judged on
Outlay's reduced extraction (design review, finding L4).

The runs of ``.ci/run`` on clean clones below were held to two cores with
``taskset``. The tables step does the same work in every
run and serves as the host's yardstick, and it took from 141 to 250 s on the
same machine on the same day. The two runs of commit 5286ae6 ran at the same
time on cores 0 and 1 and on cores 2 and 3, and the run of commit e6e4468 ran
while ``make budget`` timed its runs on core 7.

================ ========= ========= ========= ========= =========
Step             7ddc1e7   5286ae6   5286ae6   7a63d45   e6e4468
================ ========= ========= ========= ========= =========
layout           7         5         5         7         8
tables           223       143       141       250       247
checks           416       154       153       253       206
sign-off         1623      993       983       1223      1400
of which rows    1275      754       753       964       1093
of which faults  346       238       228       258       306
own tests        433       84        86        114       100
total            2717      1379      1368      1847      1961
================ ========= ========= ========= ========= =========

Before the repair the checks were four steps, one after the other (size
check 204 s, proof 99 s, load-shift check 92 s and card-tc check 20 s), and
the run of 7ddc1e7 shared the machine with other jobs on its other cores.
The ratio of the total to the tables step was 12.2 for 7ddc1e7, as in a
2-core run of the same commit that took 1970 s with 161 s of tables, and
9.6, 9.7, 7.4 and 7.9 for the four runs of the repaired project. The limit of 25 minutes on a host whose tables step
takes about 160 s is a ratio of 9.4.

``tests/budget.tcl`` checks the budget code. The gain row counts 42 runs
(7 corners, 3 temperatures and 2 supplies) and the cmrr row 210 (30 samples
at 7 corners), as counted by hand. Of two run folders of 9 s and 5 s the
slower is picked in either order. A run folder without its ``cells.spice`` or
its log, a missing CI log or one without its step table, its total or its
tables step, and a missing or garbled budget file all fail, as does a zero in
the extracted column. The committed tables must equal what the writer gives
from the committed ``doc/runs/budget.txt``.

Tests
-----

``tests/benches.tcl`` checks the readings on known waveforms in
``tests/cases/``: a square current whose whole periods average 20 uA, an
ngspice pulse current of 5.0005 uA on average, a bias that overshoots to twice
its value and settles at 150 us after the ramp (it reads 149.5 us and fails
the row), one that dies (it fails), and two records with a long and a short
excursion in both orders (the last one counts). A missing, garbled or
mismatched record fails, as does a log without the operating-point line. One
test runs the bench on the block without its start-up pull device at tt,
27 degC, 1.62 V, and the bench must fail there.
