Sizer and proof
===============

``make size`` sizes every transistor and resistor of ``rfia`` from the device
tables and writes ``rfia/sizes.tcl``, which the schematics and the layout
generators read. It takes its targets from the locked limits
(``signoff/rfia.limits.toml``) and sizes each device at its own worst point,
with the current that the bias gives there. ``make proof`` then simulates
every sized device at the bias that the sizer predicts and compares the drain
current and gm.

Operating point
---------------

The sizer works at the block's operating point, which is set in
``rfia/sizing.tcl``:

=================== ======= ================================================
Quantity            Value   Use
=================== ======= ================================================
input common mode   0.30 V  switch channel, OTA input common mode
``vocm``            0.90 V  output level, second-stage and CMFB bias
chopper frequency   50 kHz  later releases
load                2 pF    later releases
noise band          1 Hz to 1 kHz
=================== ======= ================================================

The points are those of the supply row: every ``[[corner]]`` of the limits
(process with its resistor corner) at -40, 27 and 125 degC and at 1.62 and
1.98 V, 42 in all. At each point the sizer solves the whole bias chain from
the tables: the beta multiplier (a PMOS mirror over an NMOS diode, and a PMOS
diode over a four times wider NMOS with R in its source), the PMOS mirrors
into the tail and the second-stage loads, the second stage, the pair with its
well on its source, the first-stage loads, the common-mode amplifier and the
start-up. Channel-length modulation is included, because every mirror output
is looked up at its own drain voltage.

The bias resistor and the gain network take the card's temperature
coefficient of res_xhigh_po by hand (``outlay/resistor.tcl``), because
ngspice holds the body at its 25 degC value. The noise of the gain network
is taken as the worse of the card's value and ngspice's, because the noise
row is judged in ngspice.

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
               diodes at the bias PMOS density, output diode a quarter of a load
start-up       a res_xhigh_po pull-up whose current stays under half of what the
               sense device sinks; the pull device leaks under 1 % of the bias
chopper switch L = 0.15 um, the fewest fingers with an on-resistance under R1/200
============== ===============================================================

Vdsat is taken as 2/(gm/ID). A device whose finger width lies in another W bin
than its table set is refused (see doc/tables.rst).

A target that no size meets stops the sizer. It names the target and the
point, exits non-zero and leaves ``rfia/sizes.tcl`` untouched, for example::

    outlay: sizer: supply_current (max 5 uA) cannot be met at ff_cold 125 degC 1.98 V: the block draws 46.6 uA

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
at its least at sf_cold, -40 degC and 1.62 V in every row.

Proof
-----

``make proof`` predicts every device at the 15 table points (tt, ss, ff, sf,
fs at -40, 27 and 125 degC, typical resistors, 1.62 V) and runs one ngspice
.op for each point with every device at its predicted gate, drain and body
voltages, loading the kit's whole library. It prints one row for each device,
point and quantity as the runs finish, and fails when an error is over 5 % or
a prediction fails. The last ``make proof`` gave 510 rows with a worst error
of 0.303 % (``cmfb_in``, fs, -40 degC, drain current).

The fault ``table_axes`` (``tests/faults/table_axes.patch``) exchanges the
gm/ID and ID/W axes of the lookup. Every prediction then fails, and the proof
prints ``proof: FAIL``, which signoff's faults check expects.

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
``outlay/proof.tcl``           the proof's decks, runs and comparison
``rfia/schematic/netlist.tcl`` writes the cell schematics from the sizes
                               (``make netlist``)
============================== ===============================================

CI runs ``make size-check`` and ``make netlist-check``, which size into
``build/`` and compare the result with the committed ``rfia/sizes.tcl`` and
schematics, and then ``make proof``.
