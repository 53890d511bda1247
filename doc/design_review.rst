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
     - This release: ``make check-load-shift`` (``doc/runs/load_shift.txt``,
       run of 2026-12-21 on the sizes of ``rfia/sizes.tcl``) runs an
       operating point of the block with both first-stage loads 0.95, 1.00
       and 1.05 times as wide, at every corner, temperature and supply of the
       supply row. It passes: the second-stage current stays within 5.9 % of
       the model's design value at all 126 points, and the output common mode
       stays between 0.75 V and 1.01 V. The check also holds the output
       common mode where the second stage and its loads keep 50 mV out of
       triode, because the current alone does not show a lost common mode.
       On the sizes before the sizer's common-mode shift rule (doc/sizer.rst)
       the same check failed: the outputs moved from about 0.6 V to 1.15 V,
       and at ss_cold and fs_cold, -40 degC, with the loads 5 % narrower,
       both fell below 50 mV. The supply bench runs at every corner
       (doc/benches.rst).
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
       ngspice on the same network). This release: the loop bench at every
       corner (doc/loop.rst), the test in which the block without C2 reads
       45.7 degrees, and Tian's arithmetic against a hand-computed two-pole
       loop in ngspice (tests/loop.tcl).
   * - 3
     - A 400/1 um pair halved in width still meets the noise row, so the
       halved-width fault cannot be caught.
     - blocker
     - Superseded by case S2 below. The pair is sized on noise, headroom,
       capacitance and area. A halved-width fault that still meets the noise
       row is listed as a miss, and the design is not made weaker to catch it.
     - Release 1: doc/sizing.rst gives the total with the pair at half width
       at every point, 6.90 uVrms at worst. This release: the fault
       ``pair_width`` (``tests/faults/pair_width.patch``, the finger width
       12.5 um to 6.25 um, netlist and layout rebuilt) against
       ``spec:noise``. The patched schematic reads 6.97 uVrms at worst
       (ss_hot, 125 degC, 1.62 V), inside the row, so the fault is not caught
       and stands as the listed miss ``rfia:faults:pair_width``. The fault
       ``pair_width_prediction`` catches the same patch (row R5).
   * - 4
     - ngspice drops the temperature coefficient of res_xhigh_po (257.25 kOhm
       for a 2/250 um unit at -40, 27 and 125 degC). With the card's tc1 of
       -2.47e-3/K the bias at ss, low resistance, 125 degC and 1.98 V is 2.16
       times typical.
     - major
     - The typical total is held at 27 uA or below. The sizer applies the
       card's coefficient to the bias resistor.
     - Release 1: ``make size`` applies the card's coefficient to the bias
       resistor. With the CMFB output diode at half a load it predicts
       24.4 uA typical and 49.5 uA at ff, res low, cap low, 125 degC and
       1.98 V (``doc/runs/size.txt``); the test ``sizer-bias-hot`` checks
       the resistor and the bias current at 125 degC by hand. This release:
       ``make check-card-tc`` runs the supply bench on a copy of the
       schematic in which every res_xhigh_po is a linear body and heads
       with the card's coefficients about 25 degC, at every corner at
       125 degC and 1.98 V and at -40 degC. The run of 2026-12-21
       (``doc/runs/card_tc_supply.csv`` and ``card_tc_supply.txt``) gives
       49.57 uA at worst (ff_cold, 125 degC, 1.98 V), inside the 60 uA row.
       The same copy with a flat body reads the kit's netlist within
       0.01 %.
   * - 5
     - The locked rows as first written needed about 545 ngspice runs, over 60
       minutes on 2 cores, and a transient-noise run over 1 Hz to 1 kHz needs
       about 3.4 hours.
     - major
     - Six temperature and supply points, short benches, transient noise
       outside CI over a short band, reduced tables in CI, and each CI step
       timed.
     - ``.ci/run`` prints the time of each step. A run on a clean clone
       held to 2 cores (``taskset -c 0,1``) on 2026-12-21 at commit fc537a5,
       with the supply, ac, startup and loop benches at all 42 points, took
       1463 s in all (tables 199 s, size check 202 s, proof 75 s,
       design-review checks 86 s, sign-off 443 s, own tests 264 s). With
       the noise, CMRR and distortion benches and the pair-width and
       feedback-resistor faults, the same 2-core run of 2026-12-21 at
       commit 375abdb took 2517 s (sign-off 1769 s, of which the rows
       took 1534 s), and on all eight cores at commit 3fd24cf 1813 s. A
       second 2-core run at commit 7792d2d took 3595 s, with every step
       about 1.4 times slower on the host. The budget repair brought the
       2-core run down without cutting a point, sample, fault or test: the
       checks before the sign-off run side by side, the sizer keeps the
       lookups that it repeats, the supply bench reads the held phases, the
       noise bench reads only the vectors that it keeps, the distortion step
       comes from its study (300 ns), and the own tests run on both cores
       with recorded ngspice runs where the case is the reading. Two runs
       of ``.ci/run`` on clean clones of commit 5286ae6, each held to two
       cores while the other ran, took 1379 s and 1368 s (tables 143 s and
       141 s), where commit 7ddc1e7 had taken 2717 s with its tables at
       223 s on the same machine. ``doc/runs/budget.txt`` and doc/benches.rst,
       section Time budget, give each bench's runs times seconds.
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
     - This release: the fault ``feedback_resistor``
       (``tests/faults/feedback_resistor.patch``). ``rfia/sizes.tcl`` now
       gives each half's R2 count (``res.r2_series_p`` and
       ``res.r2_series_n``), and the netlist writer and the ``rfia_res``
       generator draw each half from its own count, so the patch sets half n
       to seven units and ``make netlist layout`` rebuilds both. The model
       refuses unequal halves. In the run of signoff's faults check of
       2026-12-21 at commit 2f84680 the patched schematic read 18.305 to
       18.320 dB at all 42 points, and ``spec:gain`` caught it.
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
     - This release: the startup bench (doc/benches.rst), and the tests
       ``startup-overshoot`` (reads 149.5 us and fails the row),
       ``startup-dies`` (fails) and ``startup-without-pull`` (the block
       without its start-up pull device fails the bench) in
       tests/benches.tcl.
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
       ``doc/runs/size.txt`` and doc/sizer.rst. This release: the two
       pair-width faults (rows 3 and R5). The sizer's 400 um pair is kept.

Findings of the review of the Release 2 work orders
---------------------------------------------------

These rows come from "Design review of the plan", section "Review of the
Release 2 work orders".

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - A carrier signal is converted with a gain of (2/pi) G, so the
       predicted worst noise of 5.95 uVrms is about 9.35 uVrms referred to a
       carrier input. Transient-noise sources at the electrode inputs are
       moved to the carrier by the chopper, and a wrong bench could pass.
     - major
     - The row judges the held-phase figure. The noise bench also prints the
       carrier-referred figure, listed as a miss when it is over the row.
       Transient-noise sources are placed at the chopped nodes.
     - This release: the noise bench prints ``vn_uv`` (the row) and
       ``vn_carrier_uv``, the same output noise over (2/pi) G. In the run
       ``make noise-run`` of 2026-12-21 at commit 7eefae3
       (``doc/runs/noise_schematic.txt``) the row reads 5.99 uVrms at worst
       and the carrier figure 9.41 uVrms, both at ss_hot, 125 degC, 1.62 V.
       The carrier figure is over 8 uVrms at every point (8.29 uVrms at least) and is
       listed as ``outlay:miss:noise_carrier``. Not covered yet: the
       transient-noise run against .noise (the next release of benches).
   * - R2
     - Only the difference between the phases' common-mode conversions
       reaches the baseband, so the worse phase alone hides the in-band
       figure.
     - major
     - The cmrr bench prints each phase's Add and Acd and the in-band figure
       2 abs(Add) / abs(Acd,A - Acd,B), checked by one running-chopper
       transient at tt. A figure under 60 dB is listed.
     - This release: the cmrr bench prints each phase's figure, Add and Acd
       and the estimate (doc/benches.rst). In ``make cmrr-schematic`` of
       2026-12-21 at commit 6b9e59e the row reads 66.05 dB at worst (ff_hot,
       sample 20). The two phases' Acd at tt sample 1 have the same sign and
       phase and differ by 4.3e-7, because the gain network follows the
       chopper. ``make cmrr-inband CMRR_SAMPLES=30`` of 2026-12-21 at commit
       93f7d40 ran the running-chopper transient on all 30 tt samples: the
       in-band figure is 120.13 dB at worst (sample 4), so no miss is
       listed.
   * - R3
     - The THD drive reads as two tones, and a tone at fm is chopped away
       from the fm bin. The lock implies about 620 runs and 22 to 70 CPU
       minutes.
     - major
     - One tone at fc + fm with fm = 1 kHz over 1 ms of whole chopper
       periods after settling. One whole-block THD run is timed first, and
       the budget is kept as runs times seconds.
     - This release: one tone at 51 kHz over a 1 ms record of whole chopper
       periods after 0.1 ms (doc/benches.rst, section Distortion). The step
       study (``make thd-step``, ``doc/runs/thd_step.txt`` of 2026-12-21 at
       commit aa70f3b) holds the distortion to 0.01 points and the
       fundamental to 0.1 % against a run at a quarter of the step, at tt,
       at ss_hot, -40 degC, 1.62 V, at tt, 27 degC, 1.98 V and at tt
       mismatch sample 9, and takes a 300 ns step. The FFT's own tests are in
       tests/fft.tcl, and the budget of the 72 runs is in
       ``doc/runs/budget.txt`` and doc/benches.rst, section Time budget.
   * - R4
     - The model applies the card's coefficient to the bias resistor and
       ngspice drops it, so the supply bench reads about 33 % under the
       model at 125 degC and 14 % over at -40 degC.
     - major
     - The model prints a second supply figure with ngspice's flat resistor
       for the bench. The card-coefficient figure is compared with the
       finding-4 copy.
     - This release: the finding-4 check (row 4) and the supply columns of
       doc/measured.rst, where the bench lies within 0.45 % of the
       flat-resistor figure and the card copy within 0.46 % of the card
       figure.
   * - R5
     - The halved pair (6.90 uVrms predicted) meets the noise row, and its
       fault key had no locked pending row.
     - major
     - ``rfia:faults:pair_width`` is a listed miss. A second fault runs the
       noise bench on the patched block against doc/sizing.rst within
       0.5 dB, which halving moves by 1.0 to 1.3 dB.
     - This release: the faults ``pair_width`` (listed miss, row 3) and
       ``pair_width_prediction``. The second runs ``make
       check-noise-prediction``, which runs the noise bench at all 42 points
       and holds each against the Noise table of the committed doc/sizing.rst
       within 0.5 dB (``rfia/prediction.tcl``, never a model recomputed from
       the patched sizes). In the run of signoff's faults check of
       2026-12-21 at commit 2f84680 the clean copy passed and the patched
       copy was over at all 42 points, by +0.85 dB at least (-40 degC) and
       +1.43 dB at most, so the fault is caught.
   * - R6
     - A running-chopper average of one drive carries the offset and the
       charge injection times G, up to 2 dB of conversion-gain error. The
       held-phase CMRR estimate ignores the phase of the conversion.
     - major
     - Every running-chopper figure drives at +A and -A and takes half the
       difference. The in-band CMRR comes from the transient, with the
       estimate printed beside it.
     - This release: the in-band transient drives at +A and -A (row R2),
       and its test on a hand-built waveform with a 5 mV offset shows the
       offset cancel (tests/cmrr.tcl). Not covered yet: the demod bench on a
       netlist with a planted 1 mV offset (the next release of benches).

Findings of the Release 2 benches
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - B1
     - The distortion bench's first solution at tt mismatch sample 17 (10 mV
       across the inputs, chopper held) put both outputs at 1.3 mV, and the
       transient stayed there with the chopper running and read a false
       pass. Sample 21 started with both outputs at 1.795 V. A stable state
       of the circuit with its outputs at a rail would be a latch.
     - major
     - The benches that run mismatch samples (distortion and CMRR) set the
       first-stage outputs, the tail and the CMFB output in their node set
       and fail when the outputs sit more than 0.25 V from ``vocm``. The
       startup bench now also fails when the outputs end its record more
       than 0.25 V from ``vocm``. The latched solution is not a state of the
       circuit: the nodes of the CMFB degeneration resistor lie far outside
       the rails in it (doc/traps.rst).
     - ``make check-latch`` (``rfia/benches/latch.tcl``, doc/runs/latch.txt)
       finds sample 17's latched first solution with ten nodes outside the
       rails (up to 1.3e15 V), then starts the block with its outputs,
       first-stage drains, tail and CMFB output at their latched values and
       those ten nodes at 0.3 V. The output common mode ends at 0.81 V after
       200 us with the chopper running, so the case passes. The startup
       bench with its output check met all 42 points in the spec run of
       2026-12-21 at commit e764c67.
   * - B2
     - No document gave the electrode DC offset or input common mode that
       rfia takes; a large enough offset or rise stops the amplifier.
     - major
     - Both stated in words under the port table (``doc/cells.rst``).
     - None yet: no bench drives either.

With the 30 mismatch samples of each CMRR corner, the output common mode
spreads from 0.765 V to 1.006 V about the 0.9 V of ``vocm`` (standard
deviation 52 mV, ``make cmrr-schematic`` of 2026-12-21 at commit 6b9e59e).
No row judges it, and at 3 sigma it reaches the 0.25 V window that the
benches accept.

Findings of the Release 3 orders review
---------------------------------------

Two findings of this review bear on the time that CI takes. The other three
(the loop cutter's piece names, the noise bench's reader of extracted
resistors and the capacitance balance of the summing nodes) are fixed with
the top cell in Release 3.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L4
     - No order timed a run on an extracted netlist. signoff writes every
       finger as its own device and keeps every RC piece, and the distortion
       deck with every finger written out took 1.6 times as long before any
       RC node was added.
     - major
     - The budget repair timed a stand-in of the extracted block before the
       top cell is drawn. It does not fit, so the top-cell issue writes
       Outlay's reduced extraction for signoff's ``extracted`` key, with
       pieces joined by wire under 1 Ohm merged, equal fingers on the same
       nets merged into m and every capacitance kept, held against signoff's
       full extraction at one point of every row.
     - ``make standin`` writes the stand-in: the drawn pair extracted by
       ``signoff extract`` with RC, the resistor array with C, and the other
       cells finger by finger (308 devices where the schematic has 123
       device lines, and 2610 wire resistors in the pair). Its gain and
       supply current equal the schematic's at tt, 27 degC and 1.8 V. Its
       runs took 1.6 to 5.7 times as long as the schematic's, the distortion
       run 139 to 155 s, and the rows on it would take 117 to 132 minutes on
       two cores against the 16 of the plan (``doc/runs/standin_budget.txt``,
       runs of 2026-12-21 at commit d2307e5). The loop and noise benches fail
       on it until the fixes of L1 and L2. ``make budget`` times the same
       runs for the extracted column of ``doc/runs/budget.txt``.
   * - L5
     - "A hundredth of the limit" let the distortion read 30 to 45 % low at
       800 ns and allowed 0.17 dB on the conversion gain, and the studies ran
       on the schematic only.
     - major
     - The step of each transient is the largest whose figure, against a run
       at a quarter of the step, moves by less than a hundredth of the row's
       band and less than a tenth of the tolerance of any comparison that
       reads it. The distortion bench's fundamental and the demodulated gain
       are held to 0.1 %. A figure under the study's resolution is printed as
       a bound.
     - ``make thd-step`` (``doc/runs/thd_step.txt``) sets the distortion
       bench's step (300 ns) and print step at four points, one of them the
       worst point of a first run at 350 ns, which failed the rule there. ``make startup-step``
       (``doc/runs/startup_step.txt``) studies the start-up bench's step
       after a survey of every point of its row. Its figure is 0 at every
       step, and the bench keeps 200 ns, because at 800 ns two points of a
       full sign-off started latched outside the rails. ``make supply-op``
       (``doc/runs/supply_op.txt``) shows that the held phases give the
       running chopper's supply current within 0.0004 % at every corner, so
       the supply bench reads the held phases. The studies on the extracted
       netlist at each row's worst point wait for the top cell (Release 3).

Findings of the device tables
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - T1
     - The tables took cgg, cgs and cgd from BSIM4's operating-point values,
       which hold the intrinsic charge only. At nfet_01v8, W 4 um, L 1 um,
       tt, 27 degC, VGS 0.682 V and VDS 0.9 V the lookup gave Cgg 20.57 fF
       and Cgd 0.0047 fF, where an AC run gives 22.51 fF and 0.990 fF, so
       Cgd was 200 times low and fT 9 % high. The closed-loop model took its
       gate capacitances from the same columns.
     - major
     - The sweep adds the overlap capacitances that ngspice gives at every
       point (``cgso``, ``cgdo``, ``cgbo``), and a table without them is
       refused (``doc/tables.rst``, Table format). The proof, the lookup-error
       run and the table tests add them to the direct .op's cgg. The tables,
       sizes, sizing report, schematics and measured page were made again.
       C2 grew from 10.15 to 10.37 um square, the summing node from 1.414 to
       1.473 pF, and the chopped node's Cin at tt from 34.3 to 38.2 fF. The
       predicted differential margin went from 86.9 to 87.5 deg and the
       common-mode margin from 66.2 to 66.0 deg.
     - ``make cap-check`` (in ``make checks``, so in CI) holds the lookup's
       Cgg and Cgd against AC runs at 48 points between grid points of both
       devices, at ss and ff, -40 and 125 degC, in saturation and triode,
       within 2 %. Its run at commit e515266 passes 95 rows and lists one as
       T2. At the point above the lookup now gives 22.54 fF and 0.990 fF
       (``cap-check-reference-point``). ``make signoff`` at commit ab3f536
       met every row on the schematic, with the least differential margin
       87.61 deg (``doc/benches.rst``, Results).
   * - T2
     - ngspice gives a kit transistor's operating-point values at its
       internal nodes, behind the source and drain series resistance that
       the kit's ``nrs`` and ``nrd`` set. At pfet_01v8, L 0.3 um, ff,
       125 degC, VSD 1.125 V and VSG 1.305 V (30 uA/um) the terminal Cgd of
       an AC run is 2.71 % over the lookup, 1.75 % of it from that
       resistance, and the terminal gm is 2.7 % under the table's.
     - minor
     - Not fixed. The tables, the proof and the lookup-error run read the
       internal values alike. The amplifier devices of the proof run at
       1.05 uA/um at most. The row stays as the listed miss
       ``outlay:miss:cap_series_resistance`` (``doc/traps.rst``).
     - ``make cap-check`` prints the row as MISS and fails if the row comes
       back within 2 % or leaves ``signoff/pending``.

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
