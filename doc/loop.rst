Loop bench
==========

``rfia`` closes two loops around its two-stage OTA. The differential loop runs
from the summing nodes ``sp`` and ``sn`` through the input pair and the second
stage to the outputs, and back through R2 and C2 of the other half (half p's
R2 returns from ``outn``). The common-mode loop runs from the CMFB output
``cmfb`` through the first-stage loads and the second stage to the outputs,
and back through the CMFB pairs. The ``loop`` bench measures the phase margin
of each loop with Tian's method and prints it for the signoff rows
``phase_margin`` and ``cm_phase_margin`` (min 60 deg each).

Running the bench
-----------------

signoff runs the bench once for each corner and point of the rows, on the
schematic until the block layout exists::

    signoff sim signoff/rfia.toml loop --schematic --corner tt --at vdd=1.62

The command is ``tclsh rfia/benches/loop.tcl``. It reads the header and the
cells netlist that signoff names in ``SIGNOFF_HEADER`` and ``SIGNOFF_NETLIST``
and works in ``SIGNOFF_DIR``, where it leaves ``loop_cells.spice`` (the cut
copy), ``loop.sp``, ``ngspice.log`` and the AC data of every injection. One
ngspice run holds both chopper phases. A run at ss_cold, -40 degC and 1.62 V
took 1.25 s of wall time, and the 42 points took 14 s on 8 cores.

The bench holds ``chop`` high and then low and prints four figures, in
degrees:

============= =============================================
Figure        Meaning
============= =============================================
``pm_deg``    differential phase margin, chop high, then low
``cm_pm_deg`` common-mode phase margin, chop high, then low
============= =============================================

Lines that begin with ``loop:`` give the number of gates moved at each cut,
the operating point of each phase, and for each loop the crossover frequency
and the loop gain at 10 Hz. The bench exits 1 with a message on standard
error, and prints no figure, when it cannot cut a net, when ngspice fails,
when a data file is missing or garbled, when an operating point is off the
rails or the output common mode is more than 0.25 V from ``vocm``, or when a
loop gain is under 1 at 10 Hz or never falls through 1.

Where the loops are broken
--------------------------

The bench writes a flattened copy of the top cell, ``rfia_loop``, in which
the MOS gates on each cut net are moved to a new net. Both sides of each cut
are added as ports, and the testbench closes the cut again with a 0 V source
in series and a 0 A source into the gate side.

======== ============================== ============================ =============
Net      Gates moved                    Left on the net              Injection
======== ============================== ============================ =============
``sp``   16 pair units of side A         R1, R2 and C2 of half p      differential
``sn``   16 pair units of side B         R1, R2 and C2 of half n      differential
``cmfb`` first-stage loads XL1P, XL1N    XCM drain, diode XCO         common mode
======== ============================== ============================ =============

The diode-connected XCO stays on ``cmfb``, because its gate is its drain. A
break at the second-stage gates is not used, because the Miller capacitor
closes a local loop around it and the CMFB loop does not pass through it.

The cutter (``outlay::loop::copy`` in ``outlay/loop.tcl``) takes the same
netlists as signoff gives the bench. It flattens the netlist's own subckts
(``rfia_chop``, ``rfia_res``, ``rfia_pair``, ``rfia_ota`` and ``rfia_bias``
under ``rfia``) and keeps every ``sky130_fd_pr__`` device as a leaf, so a flat
extracted ``rfia`` passes through unchanged. A subckt defined twice keeps its
first definition, as in ngspice. An inner net is named after its
instance (``xota_zp``), as in Magic's flat netlists. After RC extraction a cut
net comes in pieces (``sp``, ``sp__1``, ``sp__2``), and the gates on every
piece are moved. Any device whose drain is on the same net keeps its gate. The
cutter fails when a cut net is missing or when a cut moves no gate, so these
nets must stay labelled in the block layout.

Tian's method
-------------

Each break is driven twice in AC, first by the series voltage source and
then by the current source. A differential break drives ``sp`` and ``sn`` in
antiphase with half the source each, and its quantities are the differences
of the two sides. From the voltage run the bench takes
Tv = -v(driver)/v(gates), and from the current run Ti = i/(1 - i), where i is
the current through the series source from the gate side. The loop gain is::

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which holds for a break that is loaded on both sides. The voltage ratio alone
would ignore the pair's gate capacitance, which the feedback network drives.

The sweep runs from 10 Hz to 1 GHz at 40 points a decade. The phase margin is
read where the magnitude of T first falls through 1. Between the two points
around it, the crossover is interpolated in log magnitude against log
frequency, and the phase linearly at the same fraction. The phase is followed
from 10 Hz, starting between -270 and 90 deg. The common-mode return is
inverted at low frequency by the inner loop through the tail
(``doc/traps.rst``, Loop gain readings), so it starts near -180 deg.

Operating point
---------------

Every operating point in the deck starts from ``.nodeset v(outp)=0.9
v(outn)=0.9`` with the chopped nodes ``ca`` and ``cb`` at 0.3 V. Without the
nodeset on ``ca`` and ``cb``, ngspice under ``ngbehavior=hsa`` settled on the
summing nodes at -6877 V at ff_hot, -40 degC and 1.98 V with chop low, after
gmin stepping had failed. With it, none of the 42 points needed gmin or
source stepping. The two phases are switched with ``alter`` on the chopper
sources, because a ``reset`` between them has also led to that solution.
The bench prints each phase's operating point and refuses one that is off the
rails or away from ``vocm``.

Results
-------

``make loop-run`` runs ``signoff sim signoff/rfia.toml loop --schematic`` over
the 7 corners at -40, 27 and 125 degC and at 1.62 and 1.98 V (42 points) and
keeps its output and every run's log in ``doc/runs/loop.txt``. The run of
2026-12-21 at commit e515266, on the sizes from the tables with the overlap
capacitances (C2 10.37 um square), gave the same margins in both chopper
phases at every point:

=============== ============ ====================================== ================
Loop            Least margin Point                                  Crossover range
=============== ============ ====================================== ================
differential    87.61 deg    ss_cold (ss, res low, cap low), -40    179 to 414 kHz
                             degC, 1.62 V
common mode     70.10 deg    the same point                         81 to 143 kHz
=============== ============ ====================================== ================

The model names the same worst point and predicts 87.5 and 66.0 deg there.
``doc/measured.rst`` sets every measured margin beside its prediction. The
differential margin lies within 1.5 deg of the model at every point, and
the common-mode margin reads up to 4.1 deg above it. The operating points of
the run put the output common mode between 0.840 V and 0.912 V, against 0.90 V
on ``vocm``.

Tests
-----

``tclsh tests/all.tcl -match 'loop-*'`` runs the bench's own tests. They read
a two-pole loop of ideal elements against its hand margin and a block with C2
removed, which reads 45.7 deg at tt, 27 degC and 1.62 V (a linear model
without C2 gave 45 deg, Outlay architecture, Benches). They also run the
cutter on the schematic, on a flat netlist with ``NET__N`` pieces and on
netlists with a missing net or no gate to move, and read data files that are
missing or garbled.
