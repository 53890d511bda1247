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
run. The sign-off of ``.ci/run`` on a clean clone of commit 5286ae6 read the
same figure as that of commit 7ddc1e7, to the last digit, at all 42 points.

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

Common-mode rejection
---------------------

``rfia/benches/cmrr.tcl`` runs AC at 50 kHz, the chopper frequency, with the
chopper held in each phase (phase a with ``chop`` high, phase b with
``chopb`` high). In each phase it drives the inputs differentially, 0.5 V of
AC on each in antiphase, for Add (differential output over differential
input), and then with 1 V of AC on both, for Acd (differential output over
the common-mode input). The inputs sit at 0.30 V and each output carries
2 pF, as in the gain bench. The row ``cmrr`` judges ``cmrr_db``, the worse
phase's 20 log10(|Add|/|Acd|), at 30 mismatch samples at each of the seven
corners, each corner at its own temperature and supply. The bench prints:

====================== ===================================================================
Name                   Figure
====================== ===================================================================
``cmrr_db``            CMRR of the worse phase, dB (the row's figure)
``cmrr_a_db``          CMRR with ``chop`` high, dB
``cmrr_b_db``          CMRR with ``chopb`` high, dB
``cmrr_inband_est_db`` held-phase estimate of the in-band CMRR, 2 |Add| / |Acd,a - Acd,b|, dB
``cmrr_network_db``    CMRR of the gain network alone, (1 + G) / e, dB
``add_a_re`` ...       real and imaginary parts of Add and Acd in each phase
====================== ===================================================================

A common mode at the carrier passes the chopper as a common mode, and its
conversion in each held phase comes out at 50 kHz, outside the baseband.
With the chopper running, only the half-difference of the two phases'
conversions is multiplied by the square wave into the baseband, where the
wanted signal has 2/pi of the baseband gain. The estimate takes the smaller
|Add| of the two phases. At tt sample 1 the two phases' Acd have the same
sign and phase: Acd,a = (-2.4773 - 1.7696j)e-4 and Acd,b = (-2.4817 -
1.7696j)e-4, both at -144.5 degrees, so their difference is 4.3e-7 and the
estimate reads 153.0 dB against 90.1 dB held. The gain network follows the
chopper and converts alike in both phases, and only the switches differ.
The estimate uses magnitudes only and ignores the phase of the conversion
against the chopper, so it is printed beside the transient figure below,
never in its place.

``cmrr_network_db`` is read from the DC drops of phase a's operating point.
R1 and R2 of each half carry the same current, so their drops give each
half's R2/R1 with the switches left out, and e is the relative difference
of the two. It splits the gain network's share from that of the OTA, the
switches and the capacitances.

The deck sets a second ``.nodeset`` on ``dp`` and ``dn`` (0.62 V) and ``cmfb``
(0.52 V), and ``.option gmin=1e-15``. With the usual node set alone, 11 of the
210 samples reached a latched or non-physical operating point (Traps, Kit
models in ngspice). The bench refuses an operating point off the rails or
with the output common mode more than 0.25 V from ``vocm`` in either phase,
and it fails on a missing or garbled line in the ngspice log.

The run ``make cmrr-schematic`` (``signoff sim signoff/rfia.toml cmrr
--schematic``) of 2026-12-21 at commit 6b9e59e measured all 210 samples in
117 s on two cores (one run, four AC analyses and two operating points, takes
1.2 s of ngspice). The row is met, and its worst is 66.05 dB at ff_hot sample
20 (``doc/runs/cmrr_schematic.txt``). The one-sigma figure is the rms of the
samples' rejection ratios, and the three-sigma figure is 9.54 dB below it:

========= ============ ============== ============ ============ ================ ==============
Corner    Predicted    Worst of 30    Network of   Three sigma  Three sigma,     Worst over
          (3 sigma)    (sample)       that sample  (30 samples) network alone    prediction
========= ============ ============== ============ ============ ================ ==============
tt        62.9 dB      66.22 (20)     66.32        63.62        63.71            3.3 dB
ss_hot    63.0 dB      66.06 (20)     66.32        63.42        63.71            3.1 dB
ss_cold   63.3 dB      66.63 (20)     66.32        64.07        63.71            3.3 dB
ff_cold   63.0 dB      66.31 (20)     66.32        63.73        63.71            3.3 dB
ff_hot    63.0 dB      66.05 (20)     66.32        63.41        63.71            3.0 dB
sf_cold   62.9 dB      66.52 (20)     66.32        63.99        63.71            3.6 dB
fs_cold   62.7 dB      66.30 (20)     66.32        63.72        63.71            3.6 dB
========= ============ ============== ============ ============ ================ ==============

Every corner's worst lies 3.0 to 3.6 dB above the prediction of the sizing
report, and the cause is the sample count. The prediction takes the gain
network at 3 sigma (0.74 % between the half-circuit gains). Sample 20 is the
worst at every corner, because its network mismatch (e = 11 / 10^(66.32/20) =
0.53 %) is the largest of the 30, and that is 2.2 sigma. The network alone
gives 63.71 dB at three sigma from the 30 samples, within 0.4 to 1.0 dB of
the prediction. The OTA's mismatch, the switches and the capacitances change
the three-sigma figure by -0.3 to +0.4 dB against the network alone, so the
model's choice to count the gain network only holds on the schematic.

In-band rejection with the chopper running
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make cmrr-inband`` (``rfia/benches/cmrr_inband.tcl``) measures the in-band
CMRR with transients, outside signoff. It runs at tt, 27 degC and 1.8 V on the
row's mismatch samples, with headers in signoff's form (the kit's ``tt_mm``
section and seed N for sample N), so sample N here is signoff's sample N. Run
``make cmrr-schematic`` first, because the target compares its held-phase
figures with signoff's runs and fails when they differ or are missing.

For each sample it runs the cmrr bench's deck and four transients with the
chopper running at 50 kHz (10 ns edges). A 50 kHz sine in phase with the
chopper drives the inputs, once as a common mode of 0.25 V, which swings the
inputs from 0.05 to 0.55 V, and once as a differential 10 mV, each at +A and
at -A. The differential output is averaged over four whole chopper periods
after two periods of settling, by the trapezoid rule on ngspice's own time
points (100 ns maximum step). Half the difference of the +A and -A averages
over A is the conversion gain, so the amplifier's offset and the switches'
charge injection, which do not follow the drive, cancel. The in-band CMRR is
the ratio of the differential conversion gain to the common-mode one. A run
whose output common mode leaves ``vocm`` by more than 0.25 V fails. At
sample 1 the per-period averages of a 20-period run agreed to four digits
from the second period on.

The differential conversion gain at sample 1 reads 6.3529. The gain bench of
that sample (``signoff sim signoff/rfia.toml ac --schematic --corner tt
--samples 2`` of 2026-12-21 at commit 1a90314) reads 19.983 dB, and 2/pi of
it is 6.3535. The numerical floor was measured on sample 1. Two common-mode
runs at 0 V, with maximum steps of 100 ns and 80 ns, differ by 1.7e-10 as a
conversion gain, which would cap the in-band figure at 211 dB. With reltol
tightened from 1e-3 to 1e-5, the common-mode conversion gain moves from
1.765e-7 to 1.845e-7, and the in-band figure from 151.1 to 150.7 dB.

With the default ``CMRR_SAMPLES=auto`` the target times sample 1 alone and
runs all 30 samples only when that pace gives under 10 minutes, else the
first 5. Its run of 2026-12-21 at commit 1a73394 took 20.7 s for sample 1,
projected 620 s and ran 5 samples. The run ``make cmrr-inband
CMRR_SAMPLES=30`` of 2026-12-21 at commit 93f7d40 then took 555 s on two
cores for all 30 samples and the floor runs (``doc/runs/cmrr_inband.txt``). Its held-phase
figures equal those of signoff's runs above within 0.0005 dB at all 30
samples. Every in-band figure lies far above 60 dB. The transient reads
between 1.9 dB below (sample 1) and 6.0 dB above (sample 16) the held-phase
estimate, so the estimate is only a guide:

========= ================= =============== ==================
Sample    Held, worse phase Estimate (held) In-band, transient
========= ================= =============== ==================
4         66.79 dB          120.17 dB       120.13 dB
20        66.21 dB          122.31 dB       122.58 dB
19        75.85 dB          120.79 dB       120.79 dB
16        73.72 dB          135.73 dB       141.70 dB
1         90.06 dB          153.03 dB       151.12 dB
========= ================= =============== ==================

The lowest in-band figure is 120.13 dB at sample 4, and sample 20, the worst
held-phase sample of the row, reads 122.58 dB.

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

The record runs 1.1 ms with a maximum step of 300 ns and a print step of
1.2 us. The first 0.1 ms is left to settle, and the window of the last 1 ms holds 50 chopper periods and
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

Both steps come from ``make thd-step`` (``doc/runs/thd_step.txt``). It runs
the bench at tt, 27 degC, 1.8 V, at ss_hot, -40 degC, 1.62 V (the worst
point of ``thd_corners`` at the former 200 ns step), at tt, 27 degC, 1.98 V
(the worst point of the run at 350 ns below) and at the worst sample of
``thd`` (tt, mismatch sample 9, with the kit's ``tt_mm`` section and seed 9
as signoff writes it). ``STUDY_CORES`` pins each run to a core of its own. A
step passes when, against a run at a quarter of it, the distortion moves by
less than 0.01 percentage points (a hundredth of the 1 % row) and the
fundamental by less than 0.1 %, the accuracy to which the fundamental is
held. No comparison reads either figure more tightly: the bench's own guard
on the fundamental is 10 %, and ``make thd-fund`` prints its ratio to the
gain without a bound. The maximum step is judged at a 10 ns print step, and
the print step at the chosen maximum step, and the study takes the largest
step that passes at every point.

In the run of 2026-12-21 at commit aa70f3b (all eight cores, one run a core)
the fundamental set the step:

=========== ====== ======= ============= ============= =======
Point       Step   Against thd_pct moves fund_mv moves Result
=========== ====== ======= ============= ============= =======
tt          200 ns 50 ns   -0.00029      -0.0327 %     passes
tt          300 ns 75 ns   -0.00042      -0.0734 %     passes
tt          350 ns 87.5 ns -0.00027      -0.0995 %     passes
ss_hot      300 ns 75 ns   -0.00061      -0.0735 %     passes
ss_hot      350 ns 87.5 ns -0.00073      -0.0997 %     passes
tt, 1.98 V  300 ns 75 ns   +0.00011      -0.0729 %     passes
tt, 1.98 V  350 ns 87.5 ns +0.00537      -0.1003 %     fails
sample 9    300 ns 75 ns   -0.00044      -0.0734 %     passes
sample 9    350 ns 87.5 ns -0.00037      -0.0996 %     passes
=========== ====== ======= ============= ============= =======

The fundamental reads low by an amount that grows with the square of the
step, from the trapezoidal rule's error on the 51 kHz carrier. The maximum
step is 300 ns, which leaves the fundamental 0.073 % from the quarter step
at every point. A first study without the 1.98 V point took 350 ns, and the
run of both rows at that step then read 0.00867 % at tt, 27 degC, 1.98 V,
where the 200 ns step had read 0.00314 %. That point fails at 350 ns, in the
fundamental and with a distortion 0.0054 points off, so the point joined the
study.

The print step moves neither figure. At the 300 ns maximum step, print steps
of 10, 75, 300 and 1200 ns gave the same figures to the last printed digit
at every point, because ngspice keeps every time point that it computes and
the print step sets only its first step. The largest of those, 1.2 us, is
taken. A settling time of 0.2 ms in place of 0.1 ms also gave the same
figures at ss_hot.

At the chosen steps the distortion reads 0.00306 % at tt, 0.00657 % at
ss_hot, 0.00346 % at 1.98 V and 0.00347 % at sample 9. Those are under the
study's resolution of 0.01 %, so the rows are quoted as a bound, under
0.01 %. The fundamental is left within 0.1 % of a run at a quarter of the
step. In the study, with all eight cores busy, one run took 14 to 19 s at
300 ns against 17 to 19 s at 200 ns.

An earlier study of the same day (commit 66a4156) held the fundamental to a
tenth of 0.1 % and chose 110 ns, which made each run about 1.6 times as long
as at 200 ns. The plan holds the fundamental to 0.1 %, and no comparison
that reads it is tighter, so that bound was a hundredth of the tolerance,
not a tenth.

The run ``make thd-run`` (``signoff sim signoff/rfia.toml thd --schematic``
on all eight cores) of 2026-12-21 at commit ebcfda0 judged both rows on the
schematic at the 300 ns step (``doc/runs/thd_schematic.txt``), over the 72
runs of the 30 samples and 42 corner points that both rows share. The rows
read as follows, with the run at the former 200 ns step (commit 83ee04d)
beside them:

============ ============ ============ ==================================== ==================
Row          Worst        At 200 ns    Point                                Range
============ ============ ============ ==================================== ==================
thd          0.00347 %    0.00366 %    tt, mismatch sample 9                0.00274 to 0.00347
thd_corners  0.00657 %    0.00689 %    ss_hot, -40 degC, 1.62 V             0.00098 to 0.00657
============ ============ ============ ==================================== ==================

Both rows are met, with the worst at the same sample and point as at 200 ns.
Every figure lies under the study's 0.01 % resolution, so each row reads
under 0.01 %, at least 100 times under its 1 % limit. The fundamental lay
between 63.424 mV (ss_cold, 125 degC, 1.62 V) and 63.497 mV (ff_hot, -40
degC, 1.98 V) at the corner points, and between 63.326 mV (sample 29) and
63.625 mV (sample 28) in the mismatch samples.

``make thd-fund`` sets each corner point's fundamental beside 2/pi x 10 mV
times the gain that the ac bench reads at the same point
(``doc/runs/thd_fund.txt``). In its run of 2026-12-21 at commit ebcfda0, with
the gain from ``signoff sim signoff/rfia.toml ac --schematic`` of the same
commit, the fundamental is 0.99916 to 0.99927 of that product at all
42 points. At the 200 ns step it was 0.99958 to 0.99971, and the difference
is the step's error in the fundamental, under the 0.1 % that the study
allows.

``tests/study_steps.tcl`` checks the step rule. A move of 0.0099 points in
the distortion or 0.0099 % in the fundamental passes and 0.0101 fails, up and
down, under bounds given to the judge, and under the bench's own bounds a
move of 0.099 % in the fundamental passes and 0.101 % fails. The largest step that passes at every point is chosen whatever the
order of the runs and of the points, a step judged at one point only is not
chosen, and a study in which no step passes fails. A garbled, missing or
doubled run, a run without its quarter step, a failed run and a garbled study
line all fail.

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

The sign-off of ``.ci/run`` on a clean clone of commit 5286ae6, held to two
cores (``taskset -c 0,1``) on 2026-12-21, judged every row at all its points
and samples on the schematic, and each met its limit. Its rows took 754 s.
Against the run of commit e764c67, at the former steps and before the supply
bench read the held phases, the gain, noise, CMRR and loop figures are the
same at every point, the supply current moved by at most 0.0006 % at six of
the 42 points, and only the distortion rows moved, as the distortion
section gives.

=================== ============ ======================================== ==================
Row                 Worst        Point or sample                          Range
=================== ============ ======================================== ==================
gain                19.974 dB    ss_cold, 125 degC, 1.62 V                19.974 to 19.984
supply_current      38.98 uA     ff_cold, 125 degC, 1.98 V                15.98 to 38.98
noise               5.99 uVrms   ss_hot, 125 degC, 1.62 V                 5.28 to 5.99
cmrr                66.05 dB     ff_hot, sample 20                        66.05 to 104.63
thd                 0.00347 %    tt, sample 9                             0.00274 to 0.00347
thd_corners         0.00657 %    ss_hot, -40 degC, 1.62 V                 0.00098 to 0.00657
phase_margin        86.42 deg    ss_cold, -40 degC, 1.62 V                86.42 to 94.81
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
