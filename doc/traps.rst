Traps
=====

These are the ways in which the kit and the tools on this machine have given a
wrong answer without an error. Check this list before you trust a new bench or
generator.

Kit models in ngspice
---------------------

The res_xhigh_po model has no body thermal noise. Its body is a
voltage-dependent resistor, which ngspice turns into a noiseless behavioural
source, so a noise bench must add 4kT/R across each body itself.

The same body drops the card's temperature coefficient. A 2/250 um unit reads
257.25 kOhm at -40, 27 and 125 degC, where the card gives tc1 of -2.47e-3/K
(Outlay architecture, Supply current). Apply the coefficient by hand wherever
the bias depends on it.

The kit's subcircuits take a ``mult`` parameter that only scales the mismatch.
It does not multiply the device. Use ``m`` on the instance line to place
devices in parallel. In ``doc/runs/mult_probe.txt`` (``rfia/benches/mult_probe.tcl``)
40 pfet_01v8 fingers of 5/1 um read 1.049 V of Vsg at tt, -40 degC and 5 uA
with ``m=40``, and 1.249 V with ``mult=40``, which simulated a single finger.

The kit draws one threshold shift for each subcircuit instance, with a sigma
of sw_mm_vth0 / sqrt(w l mult). With ``m`` alone, every finger of an instance
shares that draw at a single finger's sigma, so a mismatch run overstates the
spread of a multi-finger device by sqrt(m). Pass ``mult`` equal to ``m`` in any
netlist that a mismatch run reads, as every cell schematic now does. In
``doc/runs/mismatch_probe.txt`` (``make probe-mismatch``, tt_mm, seeds 7, 11
and 13 of 200 samples) four fingers of pfet_01v8 12.5/1 um read 0.848 mV with
``m=4 mult=4`` and 1.696 mV with ``m=4``, the same as one finger. The
nfet_01v8 card also multiplies its mismatch by a geometry factor (1.18 at
4/0.5 um), which ``outlay::mismatch::sigma_vth`` now includes.

pfet_01v8 has a high threshold at long channel. A 200/1 um device at 5 uA
needs 1.07 V of Vsg at -40 degC (Outlay architecture, Headroom at the worst
corner), and a 150/1 um side of the pair at 4 uA needs
1.107 V at sf and -40 degC (``doc/runs/pair_probe.txt``).

A CMOS switch with its gates at the rails has a dead zone near mid supply at
1.62 V. W = 10/20 um devices at L = 0.15 um showed 80 kOhm at 0.9 V (ss,
-40 degC), against 190 Ohm at 0.5 V (Outlay architecture, Headroom at the
worst corner).

A ``save`` line in a control block also limits what a later ``.noise`` keeps.
The table sweep saves only the operating-point vectors of its DC sweep, and the
noise plots that followed held those vectors and none of the per-generator
densities. The sweep deck runs ``delete all`` between the two analyses.

ngspice names the per-device noise vectors in two forms. A transistor inside
a subcircuit gives ``onoise.m.xdut.xpair.xa1.msky130_fd_pr__pfet_01v8`` with
its generators after a further dot (``.id``, ``.1overf``), and a resistor gives
``onoise_r.xdut.xres.xr1p1_1.rend1`` with its generators after an underscore
(``_thermal``, ``_1overf``). A reader that matches one form drops the other
without an error. The noise bench fails on a vector name it does not read and
checks that its parts add up to the total.

For pfet_01v8 the operating point prints ``id`` and ``vth`` as magnitudes
(``vth`` of a 12.5/1 um device read 1.03 V at tt and 27 degC), while ``cgs``
and ``cgd`` are the transcapacitances dQg/dVs and dQg/dVd and print negative
for both devices. The table sweep stores the magnitudes and the negated
transcapacitances.

BSIM4's operating-point ``cgg``, ``cgs`` and ``cgd`` hold the intrinsic charge
only. The overlap capacitances come separately as ``cgso``, ``cgdo`` and
``cgbo``, and ``qg`` leaves them out too. For nfet_01v8 at W 4 um, L 1 um, tt,
27 degC, VGS 0.682 V and VDS 0.9 V, ``cgg`` reads 20.57 fF and ``-cgd``
0.0047 fF, where an AC run gives 22.51 fF and 0.990 fF (the own test
``cap-check-reference-point``). A lookup built from the intrinsic values gave
Cgd 200 times low and fT 9 % high. The tables now add the overlap part (see
``doc/tables.rst``, Table format), and ``make cap-check`` holds them against
AC runs.

The operating-point values of a kit transistor are those of its internal
nodes. The kit's subcircuits set ``nrs`` and ``nrd``, so BSIM4 puts rsh times
nrs between each terminal and the internal node (about 17 Ohm a side for a
12.5 um pfet_01v8 finger). At pfet_01v8, L 0.3 um, ff, 125 degC, VSD 1.125 V
and VSG 1.305 V (30 uA/um, gm/ID 3.2) the terminal Cgd of an AC run is 1.75 %
over the internal value and the terminal gm 2.7 % under ``@m[gm]``. The
tables, the proof and the lookup-error run all read the internal values, so
none of them sees the difference (``make cap-check``, listed as
``outlay:miss:cap_series_resistance``). The difference grows with the current
density, and the amplifier devices of the proof run at 1.05 uA/um at most.

The gm/ID of pfet_01v8 is not monotonic in moderate inversion. At L = 1 um,
VSD 0.9 V and tt it flattens near 17.4 at 27 degC, and at -40 degC it rises
from 20.9 to 21.6 between 0.99 and 1.09 V of VSG, so one gm/ID can mean two
currents (block ``l=1 vsb=0 vds=0.9`` of the tt tables from ``make tables``,
drawn by ``make charts L=1``). The table lookup searches down from strong
inversion and takes the higher current, and a target in the kink should be
read off the chart before it is trusted.

The kit's FET models are binned in L and meet in value at a bin edge, but not
in slope, and inside a bin they need not be smooth. nfet_01v8 at ff, 125 degC,
VGS 0.8 V and VDS 1.5 V carries 112 uA at L = 0.18 um, 99 uA at 0.185 um and
108 uA again at 0.21 um. The gds/ID of pfet_01v8 at ss, 125 degC, VSG 0.80 V,
VSD 0.51 V and VSB 0.815 V is 0.139 at L = 0.5 um, 0.235 at 0.59 um and 0.079
at 1 um (``doc/runs/length_probe.txt``, ``make probe-length``). The table lookup keeps its L stencil inside one bin and refuses a
length between grid points below 0.25 um, and gds/ID between grid lengths
stays a few percent off (``doc/runs/lookup_error.txt``), so size at a grid
length where the output conductance matters.

NMOS flicker noise is about twice that of PMOS for the same gate area in
the noise tables, and a first-stage NMOS load in weak inversion has a gm close
to the pair's. Its input-referred flicker noise then falls only with its gate
area. A narrow load in strong inversion did worse: at tt, 27 degC, 3.16 uA and
L = 8 um, a direct .noise gave 0.32 nA rms of drain current noise from 1 Hz to
1 kHz for W = 1 um, 0.215 nA for W = 32 um and 0.089 nA for W = 496 um
(``doc/runs/load_noise.txt``, ``make probe-load-noise``). The sizer sizes the
loads by area against the noise row (doc/sizer.rst).

A start of ngspice with the whole combined library (``.lib ... tt``) spends 8 s
reading every device family. The transistors need only the section's
parameter lines and the continuous parameter, global and FET files, which load
in 0.2 s. The table sweep takes only those files, and the own tests compare its
tables with a direct .op on the whole library.

The res_xhigh_po body grows with the voltage across it, so at hundreds of
volts its current hardly changes. That gives the whole block a second,
non-physical DC solution, and ngspice's gmin stepping can land on it: with the
chopper held low at ff, res high, cap high, -40 degC and 1.98 V, the operating
point put the summing nodes at -6877 V and the chopped nodes at 16 V, and the
ac bench read -144 dB, with no error and a converged note. A node set on the
outputs alone did not help. Every bench of the block therefore sets
``.nodeset`` on the outputs (0.9 V), the summing nodes (0.35 V) and the
chopped nodes (0.3 V), which are labelled in the top cell, and ngspice then
converges on the first try. A ``reset`` between the chopper phases led to the
same solution, so the benches switch phases with ``alter``. Source stepping
(``gminsteps=0 srcsteps=50``) found a third solution, with both outputs at
0.10 V, and the loop bench refuses an operating point off the rails or more
than 0.25 V from ``vocm`` (doc/loop.rst).

The block also has first solutions with both outputs at a rail, and a
transient that starts from one stays there with no error. They are of the
same non-physical kind: at tt mismatch sample 17 below, the nodes of the CMFB
degeneration resistor ``XCDP`` sit between -1.3e15 V and 591 V
(``make check-latch``). Under the usual
``.nodeset``, mismatch sample 21 at tt, 27 degC and 1.8 V, with both inputs at
0.30 V and ``chop`` low, converged with both outputs at 1.795 V, ``dp`` and
``dn`` at 1.1 mV and ``cmfb`` at 1.18 V. Sample 17, with 10 mV across the
inputs (0.295 and 0.305 V), converged with both outputs at 1.3 mV and the tail
at 1.76 V. In both the transient stayed there for 1.1 ms with the chopper
running, and sample 17 read 0.00004 % of distortion on a 0.6 uV fundamental.
Sample 17 stayed latched after its inputs were brought back to 0.30 V. With
``chop`` high, sample 21 starts at its normal operating point, as do both
samples when the node set also holds ``tail`` (1.22 V), ``dp`` and ``dn``
(0.62 V) and ``cmfb`` (0.52 V). The distortion bench sets those, starts its
tone at zero phase and fails when the outputs sit more than 0.25 V from
``vocm``. Started from the same outputs, first-stage drains, tail and CMFB
output with every node outside the rails at 0.3 V, sample 17 recovers, and
its output common mode ends 200 us later at 0.81 V (``make check-latch``,
doc/runs/latch.txt), so the circuit itself does not latch there.

Under signoff's start-up file (``ngbehavior=hsa``) the supply transient of the
block at ff, res high, cap high, -40 degC and 1.98 V stopped with "Timestep too
small" at an inner node of an R2 unit on the first chopper edge, with 10 ns or
50 ns edges, with ``method=gear`` and with ``reltol=1e-4``. It ran without
``hsa`` and with ``.option gmin=1e-15``, which the supply bench sets. A partial
record looked like a short run, so ``outlay::bench::run_ngspice`` now fails on
"Timestep too small" and on an aborted simulation.

Mismatch samples move the operating point further. With the ``.nodeset``
above and the default gmin, the cmrr bench at tt sample 21 settled with
chopb high with both outputs at 1.795 V and the first-stage drains at 1 mV.
With ``.option gmin=1e-15`` added, 11 of the row's 210 samples still failed
(``signoff sim signoff/rfia.toml cmrr --schematic`` of 2026-12-21 at commit
202b9ea). Both outputs sat at the rail at ss_hot sample 3 and sf_cold
sample 11, ``outp`` sat at -0.94 V and -0.90 V at ff_cold sample 14 and
fs_cold sample 2, and at seven more ngspice stopped with ``Error: 1.40568e+196,
2 out of range for ^``. A second ``.nodeset`` on the first-stage drains
``dp`` and ``dn`` (0.62 V) and the CMFB output ``cmfb`` (0.52 V), nets
labelled in the top cell, brought all 11 to the normal operating point with
no gmin stepping, and the cmrr bench sets it.

The latched point is the resistor's non-physical solution again, in the
CMFB. An operating point of the cmrr deck at tt sample 21 with chopb high,
without the second node set and gmin (commit 6c3db3c), put ``xp`` at 179 V,
the inner nodes of the degeneration resistor from ``xp`` to ``yp`` at up to
1460 V, ``yp`` at -0.91 V and 416 uA in the reference device ``XCRP``. A
transient started from it held the outputs at the rail for 100 us, with the
chopper held or running, while the same sample with only the outputs, the
drains and ``cmfb`` set there by ``.ic`` recovered within 9 us. The latched
point gives a figure (37.7 dB at tt sample 21) with no error, so the cmrr
bench refuses an operating point off the rails or more than 0.25 V from
``vocm``, as the loop bench does.

Loop gain readings
------------------

The common-mode return at the CMFB output of ``rfia`` is inverted below a few
hundred Hz. The output common mode reaches the summing nodes through R2, the
pair's sources follow, and the tail's output conductance turns that into a
drain current that raises the output again. From the table values at tt,
27 degC and 1.62 V this inner loop has a DC gain near 5, so with the CMFB
broken the return at 10 Hz reads 185 with a phase of -179 degrees. Only above
3 kHz does it look like an ordinary loop, with a phase near -95 degrees at
10 kHz. A margin read from a phase that starts at +180 degrees comes out
360 degrees high. Follow the phase from the low end starting between -270 and
90 degrees, as ``outlay::network::phase_margin`` does, and read the margin at
the first crossing of 1.

Transient benches
-----------------

A tone demodulated by the chopper reads a fundamental that is low by an
amount growing with the square of the maximum step, from the trapezoidal
rule's error on the 51 kHz carrier. Against a run at a quarter of the step
the fundamental moved 0.033 % at 200 ns, 0.073 % at 300 ns and 0.100 % at
350 ns (``doc/runs/thd_step.txt``). The distortion figure hardly moves, so a
study that judges the distortion alone would take too coarse a step.

The distortion reading sits near its floor below 0.01 %. At 350 ns the bench
read 0.00867 % at tt, 27 degC, 1.98 V, where 200 ns and 300 ns read 0.00314 %
and 0.00346 %, and that point was then the worst of ``thd_corners``. A step
study must include the worst point of a run at the chosen step, and such
figures are quoted as a bound.

A start-up figure of 0 cannot tell steps apart. Every start-up step from
50 ns to 6.4 us read 0 us at the study's two points, yet at 800 ns the ramp
landed in the non-physical latched solution at ff_cold and fs_cold, -40 degC,
1.98 V, with the output common mode at 2.715 V and -0.650 V. The step of a
bench that starts from no solution sets which solution it finds, so such a
step must hold at every point of the row, not only at the study's points. The
start-up bench keeps 200 ns.

signoff
-------

``signoff sim`` refuses an output folder that holds files it did not write
(``build/signoff/rfia.sim.BENCH``), for example after a study wrote beside
it. Remove the folder or give another ``--out``.

Each ``signoff sim`` command spends about 1.3 s before its first run. A time
of one run taken from a whole command holds that start, while a full sign-off
pays it once, so ``make budget`` counts a run by its run folder.

The cmrr bench needs mismatch. A run without it (``--samples 0``) at ff_cold
stopped with "the halves' gains are equal". ``make budget`` times a sampled
bench without mismatch, so it stops there if the slowest cmrr run of the full
sign-off lies at ff_cold.

Magic
-----

The kit's device generators clamp a parameter that they refuse and report it
only on standard error, and ``magic::gencell`` goes on drawing. The
``rfia_pair`` generator compares the drawn cell's ``parameters`` property with
what it asked for, and ``rfia_res`` checks the width before it calls the
generator.

A GDS written after a DRC check in ``drc(full)`` in the same session lost the
urpm layer (79/20) of the res_xhigh_po units. The KLayout deck then reported
urpm.1a and LVS saw res_generic_po. The ``rfia_res`` generator writes its GDS
before the check.

For nf above 1, pfet_01v8 from the kit's generator has a gate contact on each
finger with nothing joining them. The ``rfia_pair`` generator joins them with
a metal1 bar.

The n-well of the pair is tied only by its perimeter ring. Magic's full rules
then fail latch-up rule LU.3 for a wider array (16 units a side in 4 rows, 8
columns, gave 8 errors; the same units in 8 rows of 4 columns gave none). The
sizer therefore gives the pair the fewest rows that keep it at most six
columns wide.

Magic draws res_xhigh_po only at the widths 0.35, 0.69, 1.41, 2.85 and
5.73 um and clamps any other width with only a warning. The ``rfia_res``
generator refuses such a width.

The kit's Magic script gives cap_mim_m3_1 a largest side of 30 um
(``wmax`` and ``lmax`` in the defaults of ``sky130A.tcl``, read there and not
yet drawn), and the generator clamps like the others. The sized Miller
capacitor is 44.58 um square (4.0 pF), so the ``rfia_ota`` layout must build it
from several units in parallel, and the schematic must then hold the same
units, because each carries its own edge term.

Magic keeps running after an error in a script given on its command line, and
then exits with code 0 when its input ends. Run a generator through
``outlay/run_magic.tcl``, which ends Magic with code 1 on any error.

The global ``port`` command fails with an empty message when it is called from
inside a namespace. Call ``magic::port`` there.

Tcl
---

Tcl 8.6 takes more than decimal numbers as numbers. ``string is double``
accepts ``Inf``, ``NaN``, ``0x10`` and ``0b11``, ``expr`` reads ``010`` as octal
8 and ``1e400`` as ``Inf``. A sizes file with ``res.l Inf`` made Magic print
``Value is not numeric!`` and still exit 0 with a malformed ``rfia_res``, and
``0x10`` drew a 16 um unit. The sizes reader, the limits reader and the lookup
match the decimal form first (``outlay/number.tcl``) and check the value after.

A time computed in Tcl as a sum can lie past the same time printed into a
deck. The distortion record stops at ``tran ... 0.0012``, while 0.2e-3 + 1e-3
is 0.0012000000000000001 in Tcl, so a window to that sum lay outside the
record and was refused. The distortion bench ends its window at the record's
last point when the two differ by less than 1 ps.

A Tcl script that writes to a closed pipe (``bin/outlay sizes | head -1``) gets
an error on ``puts`` and prints a stack trace. The front end ends quietly with
exit 0 for ``sizes``, ``table-sets``, ``lookup`` and ``help``, which have done
all their checks before they print. ``size`` and ``proof`` stop with one line
and exit 1, because their work is cut off.
