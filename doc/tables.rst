Device tables
=============

Outlay sizes every transistor from tables of nfet_01v8 and pfet_01v8 swept at
each process corner (tt, ss, ff, sf and fs) and temperature (-40, 27 and
125 degC). A device is always looked up at its own worst corner, so a table of
one corner at 27 degC is never enough.

Building the tables
-------------------

``make tables`` builds one device table and one noise table for each table
set, corner and temperature under ``build/tables/SET/CORNER_TEMP.tbl`` and
``.noise``. The table sets are listed in ``rfia/tables.tcl``, one
``table_set DEVICE FINGER_W`` line each:

=============== =========== ========== ==================================================
Set             Device      Finger W   Used for
=============== =========== ========== ==================================================
pfet_01v8_w12.5 pfet_01v8   12.5 um    the input pair (``pair.finger_w``) and other PMOS
nfet_01v8_w4    nfet_01v8   4 um       NMOS loads, the second stage and mirrors
=============== =========== ========== ==================================================

The kit's models are binned in W, so a set is swept at the finger width that
the layout draws and a device is scaled by its finger count. A device whose
finger width lies in another W bin needs a set of its own (add a line to
``rfia/tables.tcl``). Make runs one ngspice process with one thread for each
table, in its own folder under ``build/runs/tables``, and prints one line a
table as it finishes. Set ``JOBS`` to choose the number of parallel runs (the
default is ``nproc``).

Each run holds one device for every length and body bias, with the source at
ground and the body reverse biased by VSB, and sweeps the gate inside the drain
in a single DC analysis. The grid is:

====== ======================================================================== ======
Axis   Values                                                                   Points
====== ======================================================================== ======
L      0.15, 0.165, 0.18, 0.21, 0.25, 0.35, 0.5, 0.7, 1, 1.4, 2, 2.8, 4, 5.6, 8 um 15
VSB    0, 0.3, 0.6, 0.9 V                                                       4
VDS    0.1 to 1.8 V in 50 mV steps                                              35
VGS    0 to 1.8 V in 10 mV steps                                                181
====== ======================================================================== ======

The lengths hold every edge of the kit's L bins up to 8 um, so each bin has
grid points at both ends.

For pfet_01v8 every voltage is a magnitude measured from the source. The deck
takes from the kit library's corner section only the parameter lines and the
continuous parameter, global and FET files, because the whole section costs
8 s a start (see ``doc/traps.rst``). ngspice computes the ratios and prints
them, and Tcl only regroups the lines into blocks.

Table format
------------

A table is plain text. The header names the kit, the model, the corner, the
temperature, the finger width, the kit's W bin that holds it and the edges of
its L bins, the shortest length that may lie between grid points, the
polarity, the generator, the axes and, for a device table, that its gate
capacitances hold their overlap part. A ``block l=L vsb=VSB vds=VDS`` line starts the
181 rows of one gate sweep. The last line gives the row count and the CRC-32
of everything above it, so a truncated or edited table is refused.

======= ====== ==================================================
Column  Unit   Contents
======= ====== ==================================================
vgs     V      gate-source voltage
id_w    A/um   drain current over the finger width
gm_id   1/V    gm/ID
gds_id  1/V    gds/ID
gmb_id  1/V    gmb/ID
cgg_w   F/um   dQg/dVg over the finger width, overlap included
cgs_w   F/um   -dQg/dVs over the finger width, overlap included
cgd_w   F/um   -dQg/dVd over the finger width, overlap included
vth     V      threshold voltage (magnitude)
======= ====== ==================================================

Each capacitance is a derivative of the whole gate charge, so it is the
small-signal capacitance that an AC analysis sees: the gate current is jw
times the change of the gate charge. BSIM4 splits that charge into the
intrinsic charge of the channel and the overlap charges to source, drain and
body. Its operating-point values ``cgg``, ``cgs`` and ``cgd`` are derivatives
of the intrinsic charge only, and ngspice gives the overlap part at the same
bias point as ``cgso``, ``cgdo`` and ``cgbo`` (the derivatives of the overlap
charges against VGS, VGD and VGB). The sweep saves all six at every point and
writes

* cgg_w = (cgg + cgso + cgdo + cgbo) / W
* cgs_w = (cgso - cgs) / W
* cgd_w = (cgdo - cgd) / W

The overlap must be read at every point, not taken from the model card,
because the card's capMod 2 makes the overlap of pfet_01v8 depend on VGD
(CGDL and CGSL are not zero). In saturation the intrinsic -dQg/dVd is nearly
zero, so cgd is almost all overlap. For nfet_01v8 at W 4 um, L 1 um, tt,
27 degC, VGS 0.682 V and VDS 0.9 V, the gate current of an AC run at 1 MHz
gives Cgg 22.51 fF and Cgd 0.990 fF (the test ``cap-check-reference-point``,
see Checking the capacitances). The table gives 22.54 fF and 0.990 fF, where
the intrinsic values alone gave 20.57 fF and 0.0047 fF, and fT falls from
714 MHz to 651 MHz. These values are those of the operating point, at the
device's internal nodes behind the kit's source and drain series resistance,
which only makes a difference at high current density (see Checking the
capacitances). A table that was written with the intrinsic values alone has
no ``# capacitances intrinsic_and_overlap`` line and is refused.

The noise table has the same header, L and VSB blocks, gate voltages from 0.1
to 1.8 V in 50 mV steps, and VDS fixed at 0.9 V. The noise is taken from a
.noise analysis at 1 Hz and 1 kHz, with the drain current sensed through the
drain source, and is referred to the gate through the gm of the same bias.

========== ========== =========================================================
Column     Unit       Contents
========== ========== =========================================================
vgs        V          gate-source voltage
id_w       A/um       drain current over the finger width
gm_id      1/V        gm/ID
thermal_w  V^2 um/Hz  white gate noise density times the finger width
flicker_w  V^2 um/Hz  flicker gate noise density at 1 Hz times the finger width
exponent   1          slope of the flicker density, which falls as 1/f^exponent
========== ========== =========================================================

The white part holds every white generator of the device (the channel, the
body and series resistances and the gate shot noise). Divide both densities by
the total width (finger width times fingers) of the device.
``outlay::table::gate_noise`` integrates a row over a band.

Looking up a table
------------------

``bin/outlay lookup`` prints a lookup from the command line::

    bin/outlay lookup pfet_01v8_w12.5 ss 125 l=1 vsb=0 vds=0.9 gm_id=15
    bin/outlay lookup pfet_01v8_w12.5 ss 125 kind=noise l=1 vsb=0 gm_id=15

You give the table set, the corner and the temperature, then ``l=`` in um,
``vsb=`` in V and, for a device table, ``vds=`` in V, and exactly one of
``gm_id=``, ``id_w=`` and ``vgs=`` for the point along the gate sweep.
``kind=noise`` selects the noise table. Every value must be a finite decimal
number such as ``0.9`` or ``2.5e-7``. Forms that Tcl would also take as numbers
(``Inf``, ``NaN``, ``0x10``, ``0b11``, ``0o17``, ``010``, which Tcl reads as
octal 8, and ``1e400``) are refused. ``bin/outlay help lookup`` lists the
names, the table sets, the corners and the temperatures, and ``bin/outlay
help`` lists every command. Help goes to standard output with exit code 0.

The lookup prints one quantity a line as name, value and unit, so you can
read it as it is or split each line at its blanks. The first example prints::

    vgs       0.783532     V
    id_w      3.97447e-08  A/um
    gm_id     15           1/V
    gds_id    0.0358349    1/V
    gmb_id    4.35348      1/V
    cgg_w     3.58351e-15  F/um
    cgs_w     2.51106e-15  F/um
    cgd_w     6.99902e-17  F/um
    vth       0.890842     V
    gm_w      5.9617e-07   S/um
    gm_gds    418.586      1
    ft        2.64778e+07  Hz
    vstar     0.133333     V

The first lines are the table's own columns with the units of its header (see
Table format). The last four are derived from those columns at the looked-up
point:

======= ====== ==================================================
Name    Unit   Derivation
======= ====== ==================================================
gm_w    S/um   gm/W = gm/ID x ID/W
gm_gds  1      intrinsic gain gm/gds = (gm/ID) / (gds/ID)
ft      Hz     transit frequency gm / (2 pi cgg) = gm/W / (2 pi cgg/W)
vstar   V      V* = 2 ID/gm = 2 / (gm/ID)
======= ====== ==================================================

gm_w is per um of width, so multiply it by the total width (finger width
times fingers) for the gm of a device. A noise lookup prints its six columns,
gm_w and vstar.

The tables hold no saturation voltage. V* is the overdrive that the square
law gives for the same gm/ID, and it stands in for VDSAT when you budget the
headroom of a device in strong inversion. For nfet_01v8 at L = 4 um,
VGS 0.8 V, VDS 0.9 V, tt and 27 degC (gm/ID 7.5) V* is 0.268 V, 2.3 % above
VGS - VTH (0.262 V) and 17 % above the vdsat that ngspice prints for the same
device (0.228 V). In weak inversion VGS - VTH turns negative while V* stays
positive, so there V* tells the inversion level and not a saturation voltage.

A lookup that cannot be made is refused on standard error. A wrong command
line is a missing SET, CORNER or TEMP, a word that is not NAME=VALUE, an
unknown or repeated name, a missing name, or other than exactly one of
``gm_id=``, ``id_w=`` and ``vgs=``.

====================================== ==== ======================================================
Case                                   Exit Message
====================================== ==== ======================================================
Wrong command line                     2    the fault (for example ``give vds=``) and the usage
Value not a finite decimal number      1    ``lookup: l=0x10 is not a decimal number``
Unknown set, corner, temperature, kind 1    the ones that exist, for example
                                            ``table: corner xx is not one of tt, ss, ff, sf, fs``
Table not built                        1    the make target that builds it, for example
                                            ``make build/tables/pfet_01v8_w12.5/ss_125.tbl``
Point outside the table                1    the axis and the table's range
Truncated or garbled table             1    the fault and the table's path
====================================== ==== ======================================================

When the reader of the output goes away, as ``head -1`` does, the lookup, the
``sizes`` and ``table-sets`` commands and help end without a message and with
exit code 0.

In Tcl, ``outlay::table::load SET CORNER TEMP ?device|noise?`` returns a
handle and ``outlay::table::lookup HANDLE -l L -vsb VSB -vds VDS -gm_id X``
returns every column at that bias. Give ``-id_w`` instead of ``-gm_id`` for the
inverse, or ``-vgs`` for a plain gate voltage. The options take the same
decimal numbers as the command line. ``outlay::table::quantities HANDLE POINT``
returns the printed lines as ``{name value unit}`` lists.
``outlay::table::device`` scales a point to a device of a number of fingers and
refuses a finger width outside the table's W bin.

Along each gate sweep the lookup searches down from the strong-inversion end
and takes the first crossing. gm/ID of pfet_01v8 turns back in moderate
inversion (see ``doc/traps.rst``), so a gm/ID that is met twice is taken at the
higher current. The lookup interpolates linearly in vgs, and geometrically for
ID/W, gds/ID and the noise densities.

Across L (in log L), VSB and VDS it takes the parabola through the three
nearest grid points, because the body effect bends ID/W between VSB points far
more than a straight line allows. The kit's L bins meet in value but not in slope, so the three
points along L stay inside the query's own bin. Below 0.25 um the kit's
current is not smooth in L at all, and only grid lengths are taken there (see
``doc/traps.rst``).

A query outside any axis, a gm/ID above every row or below the
strong-inversion end, and a truncated or garbled table are refused with a
message. Nothing is extrapolated.

Charts
------

``make charts L=1`` draws ID/W, gm/gds and fT against gm/ID at the chosen L
for every corner and temperature, one sheet for each table set, under
``build/charts``.

Accuracy
--------

``make lookup-error`` looks up 24 points of each table at tt, ss and ff and at
-40 and 125 degC by gm/ID, each between grid points on every axis, and
simulates the same device at the looked-up gate voltage with a direct .op on
the whole kit library, whose cgg takes the overlap capacitances as the table
does. The run of 2026-12-21 at commit e515266 (``doc/runs/lookup_error.txt``)
gave these errors over all 144 points of a set:

=============== ================== ================== ==================
Quantity        pfet_01v8_w12.5    nfet_01v8_w4       Worst point
                median / worst     median / worst
=============== ================== ================== ==================
ID/W            0.24 / 14.5 %      0.20 / -5.2 %      pfet, ss, -40 degC, gm/ID 20.8
gm/ID           0.10 / -2.2 %      0.09 / 2.2 %
gds/ID          4.0 / -20.7 %      0.50 / 11.5 %      pfet, ss, 125 degC, L 0.59 um
gmb/ID          0.28 / 2.3 %       0.08 / 1.9 %
cgg/W           0.18 / 3.9 %       0.21 / -0.3 %
=============== ================== ================== ==================

The worst ID/W lies at a gm/ID where the pfet_01v8 curve turns back, and the
worst gds/ID at a length where the pfet's gds/ID is not smooth inside its L
bin (both in ``doc/traps.rst``). At a grid length both errors fall below
0.5 %.

The own tests (``make test``) compare a lookup on a grid point with its stored
row, an interpolated point of each device with a direct .op on the whole kit
library within 1 %, and the white noise of one row with the card's
thermal-noise model by hand. For pfet_01v8 at L = 4 um, VSG 0.9 V and
VSD 0.9 V the card's tnoiMod = 1 form gives gamma = 0.449 and the table holds
the same density within 0.1 %. The densities at 1 Hz and 1 kHz agree with a
direct .noise of that device within 0.1 %. The tests also refuse a query just
past each axis end, a missing, truncated and garbled table, a corner named
nokit and a finger width in another W bin.

The front end's tests compare the four derived figures of one grid point
(nfet_01v8_w4, tt, 27 degC, L = 4 um, VSB 0, VDS 0.9 V, VGS 0.8 V) with a
direct .op of the same device on the whole kit library. gm/W, gm/gds, V*
against 2 ID/gm, and fT against gm/(2 pi cgg) of the .op, with the .op's
overlap capacitances added to its cgg, all agree within
0.001 %, because the point lies on the grid. fT is also checked by hand against
the printed gm_w and cgg_w.

Both comparisons read a recorded direct .op (``tests/fixtures``, played back
by ``tests/replay/ngspice``), which was run on the whole kit library with the
deck that the test writes. A test fails when its deck no longer matches the
recording, and ``README.md`` gives the command that records it again.

Checking the capacitances
-------------------------

``make cap-check`` measures the gate capacitances of both table devices with an
AC analysis and holds each against the table lookup at the same bias. It is
one of the checks that ``make checks`` runs, so CI runs it too.

The check writes one deck for each table set at ss and ff and at -40 and
125 degC, eight decks in all, and runs each in its own folder
(``build/runs/cap_check/SET/CORNER_TEMP``) with one ngspice thread. The deck
takes the same kit lines as the sweep. Every point is placed twice, each copy
with its own gate, drain and body sources and its source at ground. The first
copy has the AC source (1 V at 1 MHz) on its gate and the second on its drain,
and ngspice writes the imaginary parts of both gate-source currents to
``ac.txt``. ngspice gives the current into the positive node of a source, which
is the gate current with its sign turned, so the figures are:

=========== ================ ==========================================
Quantity    Copy             Figure
=========== ================ ==========================================
Cgg         gate driven      -Im(i(vg)) / (2 pi f), which is dQg/dVg
Cgd         drain driven     Im(i(vg)) / (2 pi f), which is -dQg/dVd
=========== ================ ==========================================

The table figure is cgg_w or cgd_w of
``outlay::table::lookup HANDLE -l L -vsb VSB -vds VDS -vgs VGS`` times the
finger width, for one finger. Both models set rgatemod, acnqsmod and trnqsmod
to 0, so the gate has no series resistance, the charge is quasi-static and the
frequency does not enter the figures. The own test
``cap-check-measured-transient`` holds the AC figures of one point of each
device (tt, 27 degC) within 0.5 % of a transient run, in which a 20 mV ramp over
1 us on the gate or the drain draws a gate current of Cgg or Cgd times the
slope. In its run recorded on 2026-12-21 at commit ded4261
(``tests/fixtures/cap_check_measured.txt``) the two agree within 0.01 %.

Points
~~~~~~

Each device is measured at the same six points in every table. Voltages are
magnitudes from the source.

========== ====== ======= ======= ============ ============
Region     L (um) VSB (V) VDS (V) VGS nfet (V) VGS pfet (V)
========== ====== ======= ======= ============ ============
saturation 0.3    0       1.125   0.805        1.305
saturation 1.2    0.45    0.925   0.905        1.405
saturation 6.5    0.15    0.675   0.755        1.255
triode     0.3    0.45    0.125   1.505        1.755
triode     1.2    0       0.175   1.205        1.705
triode     6.5    0.15    0.225   1.405        1.795
========== ====== ======= ======= ============ ============

The three lengths lie inside three of the kit's L bins (0.25 to 0.5, 1 to 2 and
4 to 8 um), the shortest just above 0.25 um, below which the lookup takes grid
lengths only. L (in log L), VDS and VGS lie about halfway between grid points,
where the lookup is furthest from the stored rows, and VSB is 0 or halfway
between grid points. The triode points sit at the low end of the VDS axis,
where Cgd changes fastest with VDS. Each VGS keeps its point in its region by
at least 100 mV in all four tables, judged by the threshold that the table
gives at the point. VDS lies above VGS - VTH in saturation and below it in
triode. The check refuses a point on a
grid value, below 0.25 um or out of its region, so a change of the grid cannot
turn a row into a comparison at a stored row.

ss and ff are the corners at which the kit scales the overlap capacitances of
the 1.8 V devices with their oxide thickness (3.5 % down at ss and 3.7 % up at
ff), while tt, sf and fs keep them nominal. -40 and 125 degC are the ends of
the temperature axis, where the threshold, and with it the inversion level at
a fixed bias, moves most.

Limit and output
~~~~~~~~~~~~~~~~

A row passes when the AC figure lies within 2 % of the table figure either
way. The error is 100 (AC / lookup - 1) in %. The check exits with 1 when a row
lies outside 2 % or a table cannot be checked, for example a missing table, an
ngspice error, a missing, garbled or short ``ac.txt`` or a point refused as
above.

A row that stays outside 2 % after its cause is known is a listed miss. The
check keeps it in the ``misses`` list of ``outlay/cap_check.tcl`` with the
name of its ``outlay:miss:NAME`` row in ``signoff/pending``, prints it as MISS
and does not fail on it. The check fails when that row is not in
``signoff/pending``, and it fails when a listed row comes back within 2 %, so
that the list is kept true.

The check prints a line that names the sets, corners, temperatures, frequency
and limit, then the column heads, then the 12 rows of each table as the table
finishes, followed by ``cap check: SET CORNER TEMP done in N s``. A table that
cannot be checked prints ``cap check: SET CORNER TEMP not checked: REASON`` in
place of its rows.

========== ====== ======================================================
Column     Unit   Contents
========== ====== ======================================================
set               table set
corner            process corner
temp       degC   temperature
region            saturation or triode
l_um       um     channel length
vsb_v      V      source-body voltage
vds_v      V      drain-source voltage
vgs_v      V      gate-source voltage
quantity          cgg or cgd
ac_fF      fF     AC figure of one finger
lookup_fF  fF     table lookup times the finger width
error_%    %      100 (ac / lookup - 1)
result            PASS within 2 %, FAIL outside, MISS outside and listed
========== ====== ======================================================

The last line reads ``cap check: PASS`` or ``cap check: FAIL`` with the count
of rows outside 2 %, the count of tables not checked, the row of largest
error among the rows that are not listed misses, and each listed miss.

Results
~~~~~~~

The run of 2026-12-21 at commit 87c1b09 (``taskset -c 6,7 make cap-check
JOBS=2``, 12 s on two cores with the tables built) failed one of its 96 rows.
The run at commit e515266 (``make cap-check``, 15 s) gave the same figures and
passes with that row as the listed miss ``outlay:miss:cap_series_resistance``.
The largest error of each set, region and quantity was:

=============== ========== ======== ======== =====================
Set             Region     Quantity Error    Point
=============== ========== ======== ======== =====================
pfet_01v8_w12.5 saturation cgg      -1.45 %  ff, 125 degC, L 0.3
pfet_01v8_w12.5 saturation cgd      +2.71 %  ff, 125 degC, L 0.3
pfet_01v8_w12.5 triode     cgg      -0.26 %  ss, -40 degC, L 6.5
pfet_01v8_w12.5 triode     cgd      +0.89 %  ff, -40 degC, L 0.3
nfet_01v8_w4    saturation cgg      -0.47 %  ff, -40 degC, L 0.3
nfet_01v8_w4    saturation cgd      +0.25 %  ff, 125 degC, L 0.3
nfet_01v8_w4    triode     cgg      +0.26 %  ss, 125 degC, L 1.2
nfet_01v8_w4    triode     cgd      +0.80 %  ff, -40 degC, L 0.3
=============== ========== ======== ======== =====================

The row outside 2 % is pfet_01v8_w12.5 in saturation at L = 0.3 um, ff and
125 degC, VSD 1.125 V and VSG 1.305 V, where the AC Cgd is 0.9338 fF against
0.9091 fF from the table. Single runs of that point split the 2.71 % in two
parts. A direct .op gives 0.9178 fF, so the interpolation accounts for 0.94 %.
The AC run with the instance's ``nrd`` and ``nrs`` set to 0 gives 0.9173 fF,
equal to the .op, so the other 1.75 % comes from the kit's source and drain
series resistance (rsh times nrs, about 17 Ohm a side for a 12.5 um finger).
BSIM4 places that resistance between each terminal and an internal node, and
ngspice gives the operating-point values, capacitances, gm and gds alike, at
the internal nodes. The AC run sees the terminals, where the drain current
through the source resistance moves the internal source and Cgs feeds that
back to the gate. The effect grows with the current density: at this point the
Cgd error grows from +0.05 % at ss and -40 degC through +0.93 % (ss, 125 degC)
and +1.68 % (ff, -40 degC) to +2.71 %, and the Cgg error lies between -0.87 %
and -1.45 %, the AC figure below the table in every table. The same resistance
puts the terminal gm 2.7 % under the table's at this point (see
``doc/traps.rst``).

At the reference point of nfet_01v8 (W 4 um, L 1 um, tt, 27 degC, VGS
0.682 V, VDS 0.9 V), the own test ``cap-check-reference-point`` (its AC run
recorded on 2026-12-21 in ``tests/fixtures/cap_check_reference.txt``) gives
Cgg 22.512 fF and Cgd 0.990 fF from the AC run and 22.539 fF and 0.990 fF from
the table, -0.12 % and +0.02 %.

Build time
----------

``make tables-bench`` rebuilds every table from a clean folder and records
the time and size. The runs of 2026-12-20 on this machine
(``doc/runs/tables_bench.txt`` and ``doc/runs/tables_bench_2core.txt``, an
Intel Xeon at 2.0 GHz) gave:

======= ========= ========= ================= ===========================
Jobs    Wall      CPU       Points            Size
======= ========= ========= ================= ===========================
8       57 s      402 s     11 403 000        1248 MB, noise tables 3.5 MB
2       191 s     375 s     11 403 000        1248 MB, noise tables 3.5 MB
======= ========= ========= ================= ===========================

Each of the 30 tables holds 15 L x 4 VSB x 35 VDS x 181 VGS points and its
noise table 15 L x 4 VSB x 35 VGS points. The CPU time at 8 jobs is higher
because the 8 processors that the machine reports share their cores.
