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

Distortion
----------

``rfia/benches/thd.tcl`` runs the block with the chopper at 50 kHz and one
tone of 20 mVpp across the inputs (5 mV a side about 0.30 V) at 51 kHz. The
input chopper brings the tone down to 1 kHz, where the gain network sets the
differential output. A tone at 1 kHz itself would be moved up to the carrier
instead. The output also carries the chopper products at 49, 99, 101 kHz and
so on, which all lie on multiples of 1 kHz and on none of the second to
seventh harmonics. The tone starts at zero phase, so the first solution has
both inputs at 0.30 V.

The record runs 1.1 ms with a maximum step of 200 ns. The first 0.1 ms is
left to settle, and the window of the last 1 ms holds 50 chopper periods and
one period of 1 kHz, so every product falls on a bin. ``outlay/fft.tcl``
resamples ``v(outp) - v(outn)`` by linear interpolation onto 20000 evenly
spaced points of the window and takes the DFT at the first seven multiples of
1 kHz. The bench prints the distortion and the fundamental:

============ ===========================================================
Figure       Meaning
============ ===========================================================
``thd_pct``  harmonics 2 to 7 over the fundamental, rms sum, in percent
``fund_mv``  fundamental peak in mV, about 2/pi x 10 mV x R2/R1 = 63.7 mV
============ ===========================================================

The reading fails on a window that does not hold a whole number of periods of
1 kHz and of 50 kHz, on a record that does not cover the window or whose time
does not rise, and on fewer than 1000 simulator points in the window. The
bench also fails when the mean output common mode over the window is more
than 0.25 V from ``vocm``, or when the fundamental is more than 10 % from
63.66 mV. Either means that the block is not amplifying the tone, and its
distortion figure would mean nothing (see the Traps chapter, Kit models in
ngspice, on the states with both outputs at a rail). Besides the usual node
set, the deck guesses ``tail`` (1.22 V), ``dp`` and ``dn`` (0.62 V) and
``cmfb`` (0.52 V) for the first solution. ngspice's ``fourier`` command
prints its own reading of the same window into ``ngspice.log`` for
comparison.

The step and the settling time were chosen by ``make thd-step`` of 2026-12-21
at commit 3ca65c2 (``doc/runs/thd_step.txt``). The rule takes the coarsest
maximum step whose distortion agrees with a step a quarter as long within
0.01 % absolute and whose fundamental agrees within 0.1 %, at tt, 27 degC,
1.8 V and at the corner with the most distortion (ss_hot, -40 degC, 1.62 V):

========== ====== ========== ========== ======= ===================================
Point      Step   thd_pct    fund_mv    Against Result
========== ====== ========== ========== ======= ===================================
tt         800 ns 0.00180    63.1818    200 ns  fails, fundamental 0.51 % low
tt         400 ns 0.00314    63.4382    100 ns  fails, fundamental 0.13 % low
tt         200 ns 0.00323    63.5041    50 ns   passes, 0.00029 % and 0.03 % apart
tt         100 ns 0.00340    63.5207    25 ns   passes, 0.0034 % and 0.01 % apart
ss_hot     800 ns 0.00478    63.1800    200 ns  fails, fundamental 0.51 % low
ss_hot     200 ns 0.00689    63.5035    50 ns   passes, 0.00032 % and 0.03 % apart
========== ====== ========== ========== ======= ===================================

At 50 ns the figures were 0.00352 % and 63.5248 mV at tt and 0.00721 % and
63.5243 mV at ss_hot, and at 25 ns 0.00677 % and 63.5272 mV at tt. The
distortion moves by a few thousandths of a percent between steps, because
each harmonic is only a few microvolts, so the figure can be trusted to about
0.005 %. The step is 200 ns. A settling time of 0.2 ms or 0.4 ms in place of
0.1 ms gave the same figures to the last digit at both points. The node set
was extended after the study, and the run below reads the same figures at
ss_hot, -40 degC, 1.62 V.

The run ``make thd-run`` (``signoff sim signoff/rfia.toml thd --schematic``)
of 2026-12-21 at commit 83ee04d judged both rows on the schematic
(``doc/runs/thd_schematic.txt``). Its 72 runs, 30 samples and 42 corner points
that both rows share, took 867 s on 3 cores, or 36 s a run. An earlier run of
the same bench took 44 s a run, so on the 2 cores of CI the rows add about 22
to 27 minutes.

============ ============ ==================================== ==================
Row          Worst        Point                                Range
============ ============ ==================================== ==================
thd          0.00366 %    tt, mismatch sample 9                0.00289 to 0.00366
thd_corners  0.00689 %    ss_hot, -40 degC, 1.62 V             0.00112 to 0.00689
============ ============ ==================================== ==================

Both rows are met, with the distortion some 150 times under the 1 % row. The
fundamental lay between 63.451 mV (ss_cold, 125 degC, 1.62 V) and 63.524 mV
(ff_hot, -40 degC, 1.98 V) at the corner points, and between 63.353 mV
(sample 29) and 63.652 mV (sample 28) in the mismatch samples.

``make thd-fund`` sets each corner point's fundamental beside 2/pi x 10 mV
times the gain that the ac bench reads at the same point
(``doc/runs/thd_fund.txt``). At every one of the 42 points the fundamental
is 0.99958 to 0.99971 of that product, with the gain from ``signoff sim
signoff/rfia.toml ac --schematic`` of the same date and commit.

``tests/fft.tcl`` checks the reading on records written by the tests. A
50 mV fundamental with 0.25 mV of third harmonic reads 0.5000 % with an
offset and chopper products beside it, harmonics of 1.00499 % and 0.99840 %
read on either side of the row, and 0.3 mV on the second or on the seventh
harmonic read the same. A window of 0.95 periods of 1 kHz or 50.5 periods of
the chopper, a record that stops at 0.7 ms, a record of 51 points, a time that
repeats, and a garbled or missing file all fail. Linear interpolation of a
63.5 mV sine at 1 kHz with steps of up to 600 ns stays within the hand bound
of A w^2 h^2 / 8 = 0.113 uV. An ngspice record of 50 mV at 1 kHz, 0.25 mV at
3 kHz and a 10 mV chopper square wave reads the hand amplitudes, and
ngspice's ``fourier`` agrees within 0.001 %. The guards of the bench are
checked just inside and just outside their bands, on both sides.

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
