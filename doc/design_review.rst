Design review
=============

The plan of ``rfia`` was read against its specification before the first cell
was drawn, and each failing case found is listed here with its fix and the test
or run that covers it. A row whose test belongs to a later release names that
release. The pending row ``outlay:review`` stays in ``signoff/pending`` until
every row has its test.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - With the common-mode feedback on the second-stage loads, nothing sets
       the first-stage output common mode. A 2 % change in the load reference
       moved it from 0.48 V to 0.84 V, and the second stage drew 85 uA.
     - blocker
     - The common-mode amplifier drives the first-stage NMOS loads. The
       second-stage PMOS loads are mirrored from the bias.
     - Release 2: a DC run that moves the load reference by 5 % each way, and
       the supply bench at every corner with the second-stage current within
       15 % of its design value.
   * - 2
     - A loop break at the second-stage gates reads the Miller loop (85
       degrees) instead of the feedback loop (45 degrees without C2, 20
       degrees with the resistor body capacitance), and the common-mode loop
       does not pass through it. C2 was sized without the body capacitance of
       R2.
     - blocker
     - The differential loop is broken between each summing node and its pair
       gates, the common-mode loop at the common-mode amplifier output, both
       labelled. The gate pins move on every RC piece of a net. C2 is sized
       with the body capacitance.
     - Release 1: the closed-loop model breaks both loops there and sizes C2
       with the body capacitance (doc/sizing.rst). Its tests
       ``network-pm-two-pole`` (margin of a hand-computed two-pole loop),
       ``network-block-no-c2`` (C2 at its least side reads under 60 degrees)
       and ``network-block-second-simulation`` (both broken loops against
       ngspice on the same network). Release 2: the loop bench at every
       corner, a case without C2 that must read below 60 degrees, and Tian's
       arithmetic against a hand-computed two-pole loop.
   * - 3
     - A 400/1 um pair halved in width still meets the noise row, so the
       halved-width fault cannot be caught.
     - blocker
     - Superseded by case S2 below. The pair is sized on noise, headroom,
       capacitance and area. A halved-width fault that still meets the noise
       row is listed as a miss, and the design is not made weaker to catch it.
     - Release 1: doc/sizing.rst gives the total with the pair at half width
       at every point, 6.90 uVrms at worst. Release 2: the pair-width fault
       against ``spec:noise``.
   * - 4
     - ngspice drops the temperature coefficient of res_xhigh_po (257.25 kOhm
       for a 2/250 um unit at -40, 27 and 125 degC). With the card's tc1 of
       -2.47e-3/K the bias at ss, low resistance, 125 degC and 1.98 V is 2.16
       times typical.
     - major
     - The typical total is held at 27 uA or below. The sizer applies the
       card's coefficient to the bias resistor.
     - Release 1: ``make size`` applies the card's coefficient to the bias
       resistor and predicts 23.4 uA typical and 47.5 uA at ff, res low,
       cap low, 125 degC and 1.98 V (``doc/runs/size.txt``); the test ``sizer-bias-hot`` checks
       the resistor and the bias current at 125 degC by hand. Release 2: the
       supply bench on a copy of the netlist with linear resistors carrying
       the card's coefficients, at 125 degC and 1.98 V and at -40 degC.
   * - 5
     - The locked rows as first written needed about 545 ngspice runs, over 60
       minutes on 2 cores, and a transient-noise run over 1 Hz to 1 kHz needs
       about 3.4 hours.
     - major
     - Six temperature and supply points, short benches, transient noise
       outside CI over a short band, reduced tables in CI, and each CI step
       timed.
     - This release: ``.ci/run`` prints the time of each step, and a run on a
       clean clone held to 2 cores (``taskset -c 0,1``) on 2026-12-20 took
       68 s (layout 4 s, own tests 49 s, sign-off 15 s). Release 2: the same
       run with every bench.
   * - 6
     - The square-wave bound (pi^2/8) R1 assumes that the summing node holds
       only at baseband. The loop still has a gain of about 4 at 100 kHz, and
       a behavioural model gave 510 kOhm differential against 617 kOhm.
     - major
     - Zin is predicted from the loop gain at each even harmonic, between
       R1 + Ron and (pi^2/8) R1 a side, plus the chopped-node term.
     - Release 1: the closed-loop model recombines the switch current at 40
       even harmonics (doc/sizing.rst), and ``network-zin-bounds`` and
       ``network-block-zin`` check both bounds. Release 2: the predicted Zin
       and conversion gain against the zin and demod benches, within a few
       percent.
   * - 7
     - Detuning one R2 by 10 % gives 20.41 dB, inside the gain row, and a
       fault planted only in a schematic changes nothing once the rows are
       judged after extraction.
     - major
     - One half's R2 goes from ten units to seven, planted in
       ``rfia/sizes.tcl``, with the netlist and layout rebuilt.
     - Release 2: the feedback-resistor fault against ``spec:gain``.
   * - 8
     - Magic draws res_xhigh_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um
       and clamps any other width with a warning, and LVS does not compare
       resistor bodies.
     - major
     - The unit width is taken from the fixed set, and the ``rfia_res``
       generator refuses any other width.
     - This release: the own tests ``res-width-*`` (a width just off the set
       fails) and ``res-extracted-w-l`` (every extracted w and l equals
       ``rfia/sizes.tcl``).

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A start-up bench that stops at the first entry into the 5 % band passes
       a bias that overshoots and settles late, or that dies after the
       start-up circuit lets go.
     - major
     - The startup bench runs a fixed time well past 100 us after the ramp,
       reports the last time the bias current is outside 5 % of its known
       operating current, and fails when the current ends outside the band
       or near zero.
     - Release 2: the startup bench, with a case that overshoots and settles
       late and a case whose bias dies. Listed in ``signoff/pending`` under
       ``rfia:spec:startup``.
   * - S2
     - The plan halves the pair to about 150 um so that the halved-width
       fault fails the noise row. The smaller pair loses noise margin and
       tail headroom in the shipped amplifier.
     - major
     - The pair is sized on noise, headroom, capacitance and area only. The
       hand sizes took 300 um a side (see below), and the sizer takes 400 um.
       The pair-width fault stays, and a miss is listed if it still meets
       the noise row.
     - The pair probe below. Release 1: the sizer's width trade in
       ``doc/runs/size.txt`` and doc/sizer.rst. Release 2: the pair-width
       fault.

The pair probe
--------------

Case S2 was checked with ``rfia/benches/pair_probe.tcl`` (``make
probe-pair``), which biases one side at 4 uA with its gate at the OTA input
common mode of 0.355 V and its source held at AC ground. The run of
2026-12-20 is in ``doc/runs/pair_probe.txt``. The worst Vsg is at sf and
-40 degC, and the noise per device is highest at 125 degC.

.. list-table::
   :header-rows: 1

   * - Width a side
     - Vsg at sf, -40 degC
     - Tail headroom at 1.62 V
     - Noise a device at 125 degC
     - Noise of the pair
   * - 150 um
     - 1.107 V
     - 0.158 V
     - 3.51 uVrms
     - 4.96 uVrms
   * - 300 um
     - 1.074 V
     - 0.191 V
     - 2.47 uVrms
     - 3.49 uVrms
   * - 400 um
     - 1.061 V
     - 0.204 V
     - 2.12 uVrms
     - 3.00 uVrms

The headroom is 1.62 V less the input common mode and Vsg. The pair noise is
the root sum of both devices. Between 150 and 300 um the noise falls by 1.42,
close to the square root of 2 that flicker noise in 1/(W L) predicts. With the
plan's other sources (3.8 uVrms for the resistors and 1.5 uVrms for the loads)
the totals are 6.4, 5.4 and 5.1 uVrms. A 300 um pair keeps 33 mV more tail
headroom and 1.4 dB more noise margin than a 150 um pair, and doubles the gate
capacitance at each summing node, which C2 absorbs. Going on to 400 um gains
only 13 mV and 0.5 dB. The pair halved from 300 um is predicted at 6.4 uVrms,
inside the 8 uVrms row, so the pair-width fault is expected to be a listed
miss.
