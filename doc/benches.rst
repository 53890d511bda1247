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

``rfia/benches/supply.tcl`` starts the block from its operating point with
the chopper running at 50 kHz (10 ns edges) and records the supply current.
It lets one chopper period settle and averages over the next three whole
periods (20 us to 80 us) by the trapezoid rule on ngspice's own time points,
with the window's ends interpolated. The maximum time step is 100 ns. The
deck sets ``.option gmin=1e-15``, because at ff, res high, cap high, -40 degC
and 1.98 V the run otherwise stops at the first chopper edge under signoff's
``hsa`` mode.

The bias resistor keeps its 25 degC value in ngspice, so this bench reads the
current that a flat resistor gives. The design-review check of finding 4 runs
the same bench on a copy of the netlist with the card's coefficient (see
``doc/design_review.rst``).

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
the end of the ramp, with the chopper held. The figure is the last time after
the ramp at which ``vres`` lies outside 5 % of its operating value, with the
crossing into the band interpolated, or 0 when it never leaves the band after
the ramp. The bench fails when the record ends outside the band, so a bias
that dies once the start-up circuit lets go cannot pass. It also fails when
the operating value is under 5 mV (about 0.1 uA, where the design gives about
1 uA), because a dead bias has no band to settle into.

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

The kit's res_xhigh_po body makes no thermal noise in ngspice
(``doc/traps.rst``), so the bench adds it. It first places one copy of each
distinct unit under the run's header, drives it with 100 nA and reads the
body between its inner nodes ``t1`` and ``t2``. It then writes a copy of the
netlist, ``noise_cells.spice`` in the run folder, in which every instance gets
a resistor of its body's value on a node of its own and a VCCS of 1/R from
that node across the instance, inside the same subcircuit. The added current
noise is 4kT/R at the run's temperature, and the node sits at 0 V, so the
operating point and the gain do not change. As a second reading, the bench
divides the voltage across the body of the R1 unit ``xr1p1_1`` by its current
in the circuit and fails when that differs from the probe by more than 0.5 %.
The bench also fails when the netlist holds no res_xhigh_po instance, when a
unit line has anything but one ``w`` and one ``l`` as plain numbers, and when
the operating point is off the rails or the outputs lie more than 0.25 V from
``vocm``.

The bench prints these figures, all in uV rms over 1 Hz to 1 kHz:

====================== ================================================================
Figure                 Meaning
====================== ================================================================
``vn_uv``              input-referred noise of the worse phase, judged by the noise row
``vn_carrier_uv``      the same output noise over the conversion gain (2/pi) G, which
                       a signal at the 50 kHz carrier sees
``vn_a_uv``            phase a
``vn_b_uv``            phase b
``vn_network_uv``      gain-network resistors with their bodies, and the chopper switches
``vn_pair_uv``         input pair
``vn_loads_uv``        first-stage NMOS loads
``vn_stage2_uv``       second-stage NMOS devices
``vn_stage2_loads_uv`` second-stage PMOS loads
``vn_other_uv``        tail, bias, start-up, CMFB and nulling resistors
====================== ================================================================

The parts are those of the noise table in the sizing report and are taken from
ngspice's per-device densities (the summary count of ``.noise`` set to 1) of
the worse phase, each referred to the input and integrated on its own. The
bench fails when their squares miss the square of the total by more than 1 %.

In the run ``make noise-run`` (``signoff sim signoff/rfia.toml noise
--schematic`` under ``taskset -c 0,1``) of 2026-12-21 at commit 7eefae3, kept in
``doc/runs/noise_schematic.txt``, every one of the 42 points met the 8 uV row.
The worst point was ss_hot at 125 degC and 1.62 V with 5.99 uV (9.41 uV at the
carrier), and the least was ss_cold at -40 degC and 1.98 V with 5.28 uV. Both
phases gave the same figure at every point. The totals lie within 0.3 dB of
the sizing report. At -40 degC the network part reads 0.64 to 0.73 dB under the
report, because the report takes the card's temperature coefficient there,
which raises R1 and R2 by 17 %, while ngspice and this bench hold the body at
its 25 degC value. The 42 points took 86 s on two cores, about 4 s of one
core a point.

Results
-------

The run ``signoff run signoff/rfia.toml --only spec`` of 2026-12-21 at commit
4589e0a judged every row at all 42 points on the schematic, and each met its
limit:

=================== ============ ======================================== ================
Row                 Worst        Point                                    Range
=================== ============ ======================================== ================
gain                19.974 dB    ss_cold, 125 degC, 1.62 V                19.974 to 19.984
supply_current      38.98 uA     ff_cold, 125 degC, 1.98 V                15.97 to 38.98
phase_margin        86.42 deg    ss_cold, -40 degC, 1.62 V                86.42 to 94.81
cm_phase_margin     70.10 deg    ss_cold, -40 degC, 1.62 V                70.10 to 76.60
startup             0 us         every point                              0
=================== ============ ======================================== ================

The start-up reads 0 us because at every point the bias current enters its
band before the ramp ends and stays in it (at ss_hot, -40 degC and 1.62 V it
overshoots by 6 % at 9.2 us and is back in the band by 9.8 us). Both chopper
phases gave the same gain and margins at every point, and signoff keeps one
value where both print the same number. ``doc/measured.rst`` sets each figure
beside the closed-loop model's prediction.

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
