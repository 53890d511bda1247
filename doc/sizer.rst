Sizer and proof
===============

``make size`` sizes every transistor and resistor of ``rfia`` from the device
tables and writes ``rfia/sizes.tcl``, which the schematics and the layout
generators read. It takes its targets from the locked limits
(``signoff/rfia.limits.toml``) and sizes each device at its own worst point,
with the current that the bias gives there. ``make proof`` then simulates
every sized device at the bias that the sizer predicts and compares the drain
current, gm, gds and gate capacitance, which the closed-loop model uses.

Operating point
---------------

The sizer works at the block's operating point, which is set in
``rfia/sizing.tcl``:

=================== ======= ================================================
Quantity            Value   Use
=================== ======= ================================================
input common mode   0.30 V  switch channel, OTA input common mode
``vocm``            0.90 V  output level, second-stage and CMFB bias
chopper frequency   50 kHz  CMRR, Zin
load                2 pF    loop margins
noise band          1 Hz to 1 kHz
=================== ======= ================================================

The points are those of the supply row: every ``[[corner]]`` of the limits
(process with its resistor and capacitor corners) at -40, 27 and 125 degC and
at 1.62 and 1.98 V, 42 in all. A point is named by what it is, in the order
process, resistor corner, capacitor corner, temperature and supply, for
example ``ss, res low, cap low, 125 degC, 1.98 V``. The names of the limits'
corners are not used for points, because each of them stands for one
temperature and supply (``ss_cold`` is -40 degC and 1.62 V).

At each point the sizer solves the whole bias chain from the tables: the beta
multiplier (a PMOS mirror over an NMOS diode, and a PMOS diode over a four
times wider NMOS with R in its source), the PMOS mirrors into the tail and the
second-stage loads, the second stage, the pair with its well on its source,
the first-stage loads, the common-mode amplifier and the start-up. Channel-length modulation is included, because every mirror output
is looked up at its own drain voltage.

The bias resistor and the gain network take the card's temperature
coefficient of res_xhigh_po by hand (``outlay/resistor.tcl``), because
ngspice holds the body at its 25 degC value. The noise of the gain network
is taken as the worse of the card's value and ngspice's, because the noise
row is judged in ngspice.

The supply row is also predicted a second time, with the whole bias chain
solved again with the bias and start-up resistors flat as in ngspice. The
sizes and rules never use this figure. It is what a supply testbench in
ngspice reads: lower than the card's figure when hot and higher when cold,
because the card's tc1 is negative. The sizing report gives both at every
point of the supply row, and the last ``make size`` gave 39.0 uA at worst
with the flat resistor against 49.5 uA with the card's coefficient, both at
ff, res low, cap low, 125 degC, 1.98 V.

Rules
-----

============== ===============================================================
Device         Rule
============== ===============================================================
gain network   unit width 1.41 um, R2/R1 from the centre of the gain row, unit
               length so that the network takes 22.5 % of the noise row's
               power at its worst point
bias core      bias NMOS at gm/ID 22 and tt, 27 degC; the wide device four times
               it; R sets 1 uA at tt, 27 degC and 1.8 V
PMOS mirrors   L = 2 um at the bias PMOS density; tail 8 times and second-stage
               loads 5 times the bias PMOS; the bias PMOS widens until the tail
               keeps its Vdsat plus 50 mV
input pair     the width of least gate area (pair and loads) whose total noise
               stays 3 dB under the noise row at every point, with the tail
               margin kept; rows so that the array is at most six columns wide
first-stage    L = 8 um, the fewest fingers (in fours) within the noise
loads          allowance for the chosen pair
second stage   L = 0.5 um at gm/ID 20 and tt, 27 degC
CMFB           input pairs at gm/ID 20, tails copied from the bias NMOS, PMOS
               diodes at the bias PMOS density, output diode half a load
start-up       a res_xhigh_po pull-up whose current stays under half of what the
               sense device sinks; the pull device leaks under 1 % of the bias
chopper switch L = 0.15 um, the fewest fingers with an on-resistance under R1/200
R2 units       the count whose closed-loop gains lie nearest the gain row's
               centre at every point
Rz             1/gm2 of the second stage at tt, 27 degC and 1.8 V, so the
               Miller zero goes far out
C2             R1 C_sum / R2 times the factor from 0.75 to 1.5 that gives the
               best worst differential margin; C_sum holds the pair's gate, the
               wiring and the body capacitance at the summing node
Cc             the least from 1 to 6 pF for which both loops keep 5 degrees
               over their rows with at most 8 degeneration units, and the
               output common mode moves at most 100 mV when both first-stage
               loads carry 5 % more current
CMFB           the fewest 0.35/100 um res_xhigh_po units between the split tails
degeneration   of each CMFB pair that keep the common-mode margin
============== ===============================================================

Vdsat is taken as 2/(gm/ID). A device whose finger width lies in another W bin
than its table set is refused (see doc/tables.rst).

A target that no size meets stops the sizer. It names the target and the
point, exits non-zero and leaves ``rfia/sizes.tcl`` untouched, for example::

    outlay: sizer: supply_current (max 5 uA) cannot be met at ff, res low, cap low, 125 degC, 1.98 V: the block draws 46.6 uA

Log and progress
----------------

``make size`` writes its log on stdout, and the Makefile copies it to
``doc/runs/size.txt``, so the log holds only what the sizes decide and is the
same from one run to the next. A run takes about two minutes on one core and
one on two, and while it runs you see a progress line on stderr as each part
ends:

=============================================== ===========================================
Line (example)                                  Printed when
=============================================== ===========================================
``size: bias 12/42, bias PMOS at 1 finger(s)``  the bias solve has finished a corner's
                                                points
``size: pair 400 um, ...: loads of 44 fingers`` a pair width of the trade has its loads
``size: switch of 1 finger(s)``                 the switch is sized
``size: start-up pull-up of 4 unit(s)``         the start-up resistor is sized
``size: R2 of 10 units, ...``                   an R2 unit count has been tried
``size: C2 at 1.5 x formula, ...``              a C2 factor has been tried, with the worst
                                                differential margin and its point
``size: Cc 4.00 pF, 3 degeneration units, ...`` a Cc, or a count of degeneration units, has
                                                been tried, with the worst margin and its
                                                point
``size: row gain 12/42, 12 solved``             a row's prediction has finished a corner
                                                that took new points, or the whole row
=============================================== ===========================================

The bias is solved for each width of the bias PMOS that is tried, again once
the loads are chosen, and once more with the final sizes. Each solve reports
the number of points done out of all.

The sizer runs on ``JOBS`` processes when ``JOBS`` is set (``make size-check
JOBS=2``), or else on as many as the cores that it may use (``nproc``). The
extra processes are helpers (``tclsh rfia/sizing.tcl -serve``) that solve the
bias points, the loop margins and the common-mode shifts of the trials, and
the predicted rows. Each process and temperature always goes to the same
process, so each table is loaded once. The helpers read the tables from the
same folder, and the results are put together in the order of the points,
so the sizes, the report and the log are the same on any number of
processes. With the other cores of the machine busy, ``taskset -c 3 tclsh
bin/outlay size -out build/size/sizes.tcl -report build/size/sizing.rst``
took 106 s and ``taskset -c 2,3 make size-check JOBS=2`` took 65 s (both on
2026-12-21 at commit 36c5fa4).

Width trade of the input pair
-----------------------------

The report prints the trade over pair widths with the loads sized for each.
From ``make size`` (doc/runs/size.txt):

======= =========== ============ =========== ============ =========== ==============
Width   Pair noise  Load fingers Total noise Tail margin  Pair cgg    Gate area with
(um)    (uVrms)                  (uVrms)     (mV)         (pF)        loads (um2)
======= =========== ============ =========== ============ =========== ==============
150     4.98        none         6.32        36           0.52        --
200     4.37        none         5.84        50           0.67        --
300     3.61        88           5.66        69           0.96        6232
400     3.14        44           5.63        82           1.23        3616
======= =========== ============ =========== ============ =========== ==============

The allowance is 8 uVrms less 3 dB (5.66 uVrms). Below 300 um no load meets
it, and 400 um needs half the load area of 300 um, so 400 um a side is chosen.
The first-stage loads are NMOS in weak inversion, whose flicker noise falls
only with gate area, so they set much of the block's area. The tail margin is
at its least at ``sf, res typ, cap typ, -40 degC, 1.62 V`` in every row.

Closed-loop model
-----------------

Once the transistors are sized, ``rfia/network.tcl`` builds the small-signal
network of the whole block at every point from the table operating points:
the chopper switch (its gds and gate capacitance on the chopped node), R1 and
R2 as strings of res_xhigh_po units with 0.106 fF/um2 of body capacitance
split between the ends of each unit, C2 across R2, the pair with its gate
capacitance on the summing node, the first-stage loads, the second stage and
its loads, the Miller capacitors with their nulling resistors, the tail, the
CMFB pairs, their diode and mirror, and 2 pF on each output. The MIM
capacitors take the card's area and edge terms at the point's cap corner
(``outlay/capacitor.tcl``), and the body capacitance takes the card's factor
at that corner. ``outlay/network.tcl`` solves such a network at one frequency
by nodal analysis with complex arithmetic.

From that network the model predicts:

=================== ==========================================================
Figure              How
=================== ==========================================================
gain                closed loop at 100 Hz, both switch resistance and loop
                    gain included
differential margin loop broken between each summing node and its pair gate,
                    the summing node keeping the gate capacitance
common-mode margin  loop broken at the CMFB output, which keeps the load gates'
                    capacitance
CMRR                at 50 kHz, with R1 of one half raised by the 3 sigma
                    mismatch of the half-circuit gains (4.64 %/sqrt(W L) a
                    unit over the series-parallel R1 and the series R2), in
                    either sense
Zin                 the switch current of the closed loop at DC and at 40 even
                    harmonics of 50 kHz, recombined for a sine in phase with
                    the chopper, with the review's 1/(Cin fchop) in parallel
conversion gain     (2/pi) times the gain
offset              3 sigma, from the kit's threshold mismatch of the pair,
                    loads and second stage referred to the pair's gates, and
                    the gain network's mismatch on the DC drop from the input
                    common mode to the summing node
noise               4kTR of R1, R2 and the switch, and the pair, loads, second
                    stage and its loads from the noise tables, through the
                    noise gain (1 + R1/R2)^2
=================== ==========================================================

The common-mode loop sets the CMFB degeneration. The first-stage loads are
large for their flicker noise, so their gates put about 15 pF on the CMFB
output, which the CMFB's output diode drives. Each CMFB pair has split tails
with res_xhigh_po units between the sources, which lower its
transconductance and so the crossover of the common-mode loop. The same
units cost DC gain. The output common mode moves by the imbalance between
half the tail current and the load current, divided by the CMFB's
transconductance, so a heavily degenerated CMFB lets a few percent of
imbalance move the outputs by a few hundred millivolts. With the output
diode a quarter of a load and seven units, the schematic's outputs sat at
0.76 to 0.93 V where ``vocm`` is 0.90 V, and with the loads 5 % narrower the
CMFB ran out of range at ss_cold and fs_cold, -40 degC, and both outputs fell
below 50 mV (``make check-load-shift`` of 2026-12-21 on the sizes before this
rule).

The rule therefore reads the shift of the output common mode from the network
near DC, with a current of 5 % of the load current injected into both
first-stage outputs, and holds it to 100 mV at every point. For a given phase
margin the least shift goes with a high pole at the load gates and a large
Cc, so the output diode is half a load (twice the current of a quarter,
1 uA more at tt) and Cc is raised until the fewest units that hold the
common-mode margin also hold the shift. The trials are in
``doc/sizing.rst``. The model reads about 20 % less shift than an ngspice
operating point of the schematic with the same injection (the test
``network-shift-second-simulation``).

A phase margin is read where the loop gain first falls through 1, from a
sweep at four points a decade refined by bisection. The phase is followed
from 10 Hz, starting between -270 and 90 degrees, because the common-mode
return is inverted at low frequency (doc/traps.rst).

``make size`` then writes ``doc/sizing.rst``: the passive sizes, the trials
that chose them, and every predicted row at every point on which signoff
judges it, with its margin and worst point. These are the points that
signoff takes for the row:

- the corners that the row names in ``corners`` (the cmrr row names all
  seven), each at its own temperature and supply,
- the typical corner alone for a row of mismatch samples that names no
  corners (the offset row),
- every corner otherwise,

each at every temperature and supply of the row's ``at`` table where it has
one. The last ``make size`` predicted every binding row that the model covers
inside its limits, and the offset stretch row over its limit
(doc/sizing.rst):

=============== ================= ======== ========================================
Row             Limit             Worst    Point
=============== ================= ======== ========================================
gain            19.5 to 20.5 dB   19.967   ss, res low, cap low, 125 degC, 1.62 V
supply_current  max 60 uA         49.5     ff, res low, cap low, 125 degC, 1.98 V
noise           max 8 uVrms       5.95     ss, res high, cap high, 125 degC, 1.62 V
phase_margin    min 60 deg        87.5     ss, res low, cap low, -40 degC, 1.62 V
cm_phase_margin min 60 deg        66.0     ss, res low, cap low, -40 degC, 1.62 V
cmrr            min 60 dB         62.6     fs, res typ, cap typ, -40 degC, 1.62 V
conversion_gain 15.58 to 16.58 dB 16.051   ss, res high, cap high, 125 degC, 1.62 V
zin             min 200 kOhm      470      ff, res high, cap high, 125 degC, 1.62 V
offset          max 1.0 mV        1.39     tt, res typ, cap typ, 27 degC, 1.8 V
=============== ================= ======== ========================================

Note that the width trade's allowance of 8 uVrms less 3 dB applies to the
sum of the pair, loads and network before the noise gain. Through the noise
gain of 1.21 the closed-loop total is 5.95 uVrms, 2.6 dB under the row. With
the pair at half width it is 6.90 uVrms at the same point, still inside the
row, so the pair-width fault is expected to stand as a listed miss.

The offset is set mostly by the pair. Its threshold mismatch alone gives
1.24 mV at 3 sigma with 400 um2 of gate a side, and the loads (0.48 mV) and
the gain network's mismatch on the DC drop from 0.30 V to the summing node
(0.40 mV) add to it. A pair of 1.0 mV alone needs about 620 um2 a side, and
the row then still needs the other parts lowered. The offset row is a stretch
row, so it gates nothing, and it stays on ``signoff/pending``.

The rows thd, thd_corners, startup and area are not predicted. The model is
linear, the start-up is sized for its DC conditions only, and the block
layout is not drawn yet. The report lists each such row with its reason, and
a row of the limits that the model neither predicts nor gives a reason for
stops ``make size``. The drain junction capacitance of every device is also
left out, because the tables do not hold it.

Measured against predicted
--------------------------

``make measured`` sets the rows that the Release 2 testbenches measure beside
the closed-loop model at the same points and writes ``doc/measured.rst``. It
reads the values file that signoff leaves in its run folder
(``build/signoff/rfia/spec/values.csv`` for ``signoff run``, or
``build/signoff/rfia.sim.BENCH/spec/values.csv`` for ``signoff sim``), and
you name the run that wrote it:

.. code-block:: sh

   make measured LABEL="signoff run of DATE at commit HASH"
   make measured MEASURED_ROWS=gain VALUES=build/signoff/rfia.sim.ac/spec/values.csv \
       LABEL="signoff sim of the ac bench at commit HASH"

================= ====================================================
Variable          Meaning
================= ====================================================
``LABEL``         the run that wrote the values, printed on the page
``VALUES``        one or more values files of signoff
``MEASURED_ROWS`` the rows compared (gain, supply_current,
                  phase_margin, cm_phase_margin and startup)
``CARD``          the supply measured on the copy of the netlist whose
                  res_xhigh_po bodies carry the card's coefficient
``CARD_LABEL``    the run that wrote ``CARD``
================= ====================================================

The page gives each point with the predicted figure, the value of each
chopper phase and the difference (measured less predicted), marks every
difference over its tolerance and lists the marked points. The supply
testbench is compared with the flat-resistor figure, and the copy with the
card's coefficient with the card's figure. The model runs at every point
of the rows, which takes about a minute.

The generator stops with a message and writes no page when a row or point
that the page needs has no value, when a value is not a finite decimal
number, when a ``where`` names a corner that the limits do not have, or when
a line or the header cannot be read. Note that signoff writes a value once
at a point where both phases print the same number, so a point of a
two-phase row with one value is shown with that value for both phases, and
the page counts such points.

Proof
-----

``make proof`` predicts every device at the 15 table points (tt, ss, ff, sf,
fs at -40, 27 and 125 degC, typical resistors and capacitors, 1.62 V) and
runs one ngspice .op for each point with every device at its predicted gate,
drain and body voltages, loading the kit's whole library. You see a line as
each point is predicted, then one row for each device, point and quantity
(id, gm, gds and cgg) and the run's time as each point's run finishes, and it
fails when an error is over 5 % or a prediction fails. Its rows name a point
by process and temperature alone, because the resistor and capacitor corners
and the supply are the same at every point and are given in its first line.
With more than one job, the points are predicted on that many workers, each
in its own folder (``build/runs/proof/predict_tt_27``), and the lines of the
prediction are printed in the order of the points once every point is done. The last ``make proof`` gave 1020 rows
with a worst error of -1.053 % (``cmfb_in``, sf, -40 degC, gds).

The fault ``table_axes`` (``tests/faults/table_axes.patch``) exchanges the
gm/ID and ID/W axes of the lookup. Every prediction then fails, and the proof
prints ``proof: FAIL``, which signoff's faults check expects.

Caches
------

The sizer asks the same questions many times. Each solve of the bias chain
steps every diode to its gate voltage, the bias core is solved again for
each solve of the points with the same bias devices, and every trial of the
compensation meets the same gain-network ladders at the same frequencies.
The answers are kept in memory for the rest of the run:

======================= ============================ ==============================================
Cache                   Variable                     Key
======================= ============================ ==============================================
table lookups           ``outlay::table::lookups``   the table's load and the options
gate searches           ``outlay::table::sweeps``    the table's load, the block, the quantity
                                                     searched and its target
device points           ``outlay::sizer::points``    at_vgs, at_id or diode, the table's load, the
                                                     device and its bias
bias cores              ``rfia::sizing::cores``      the resistance, the point, and the three bias
                                                     devices with their tables' loads
ladder admittances      ``outlay::network::ladders`` the unit, its body capacitance, the counts and
                                                     the angular frequency
node numbers and stamps ``outlay::network::layouts`` the elements and the driven voltages
======================= ============================ ==============================================

Every argument is part of the key exactly as written, so ``0.9`` and ``0.90``
are two entries with the same answer. Each load of a table file takes a new
number, so a table read from another folder (``OUTLAY_TABLES``), or read
again under the same path, never answers from the entries of the one before.
A lookup that fails is not kept, and a garbled or outside value fails on
every call.

The network solve sums the parts of each entry in the order of the
elements, as a full stamp would, and leaves zero entries out of its
elimination and back substitution. That gives the same bits as the full
elimination, because no entry is ever -0.0, and it falls back to every
entry when a factor or a value found is not finite. ``tests/memo.tcl``
checks each cache against the answer found afresh, and the block's network
against a full elimination.

The caches change no figure. On 2026-12-21 at commit 36c5fa4, ``make
size-check`` found the committed ``rfia/sizes.tcl`` and ``doc/sizing.rst``
and the same log, and the proof and both review checks printed the same
rows as at commit 7ddc1e7, on one job (the scripts run directly) and on two
(``make proof``, ``make check-load-shift`` and ``make check-card-tc`` with
``JOBS=2``).

Files
-----

============================== ===============================================
File                           Contents
============================== ===============================================
``rfia/sizing.tcl``            the block's operating point, rules, bias solve
                               and report
``outlay/sizer.tcl``           lookups by current or gate voltage, diodes,
                               worst picks, root search
``outlay/limits.tcl``          reader of the limits file
``outlay/resistor.tcl``        res_xhigh_po values with the card's coefficients
``outlay/capacitor.tcl``       cap_mim_m3_1 values at each cap corner
``outlay/mismatch.tcl``        the kit's threshold mismatch and its spread in
                               ngspice
``outlay/network.tcl``         nodal solve, phase margin, chopped-input
                               impedance and hand formulas
``rfia/network.tcl``           the block's network, its figures, the passive
                               rules and ``doc/sizing.rst``
``rfia/measured.tcl``          the measured rows against the model
                               (``make measured``, ``doc/measured.rst``)
``outlay/proof.tcl``           the proof's decks, runs and comparison
``rfia/schematic/netlist.tcl`` writes the cell schematics from the sizes
                               (``make netlist``)
============================== ===============================================

CI runs ``make size-check`` and ``make netlist-check``, which size into
``build/`` and compare the result with the committed ``rfia/sizes.tcl``,
``doc/sizing.rst`` and schematics, and then ``make proof``.
