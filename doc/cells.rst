Cells
=====

``rfia`` is drawn as hand-written SPICE first. The templates in
``rfia/schematic/templates/`` hold the circuit of each cell with its sizes as
fields (``{load1.fingers}``, or ``{cmfb_tail.fingers/2}`` for a whole half),
and ``make netlist`` renders them from ``rfia/sizes.tcl`` into
``rfia/schematic/``, beside the array cells that the writer builds unit by
unit. A resistor line that ends in ``series=N`` is written as N units in series
joined by nodes named after the instance. A field that names no size, or a
division that leaves a remainder, stops the writer. ``make netlist-check``
renders into ``build/netlist`` and compares every file.

Every multi-finger transistor is one instance with ``m`` and ``mult`` equal to
its finger count. ``m`` places the fingers in parallel, and ``mult`` gives the
kit's threshold mismatch of that many fingers (see ``doc/traps.rst``). netgen
drops ``mult`` in LVS, and the drawn cells stay clean with it.

rfia
----

The top cell joins the chopper, the gain network, the input pair, the rest of
the amplifier and the bias. R2 of each half returns from the opposite output,
because the summing node of half p reaches ``outp`` without an inversion.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``inp``, ``inn``
     - electrode inputs, carrier band, common mode 0.30 V (see below)
   * - ``outp``, ``outn``
     - baseband differential output, 2 pF each to ``vss``
   * - ``vocm``
     - output common-mode reference, 0.90 V
   * - ``chop``, ``chopb``
     - complementary chopper clock, 50 kHz, full swing
   * - ``vdd``, ``vss``
     - supply, 1.62 V to 1.98 V

A DC offset between the electrodes leaves the chopper as a square wave at the
chopper frequency and reaches the outputs G times its size, where G is the
closed-loop gain of 10. An offset that drives an output to a rail stops the
amplifier, and the conversion gain collapses. The specification's rows are
measured with no electrode offset.

The input common mode, any common-mode swing at the carrier included, must
stay close to 0.30 V. The summing nodes follow ten elevenths of a rise, and at
sf, -40 degC and 1.62 V the tail keeps only 0.226 V of headroom (the
closed-loop model's pair-width trade at 400 um, ``make size``,
``doc/runs/size.txt``), so a larger rise drives the tail out of saturation and
the amplifier stops.

These nets of the top cell are named so that benches can probe and cut them,
and the layout of Release 3 must label them:

.. list-table::
   :header-rows: 1

   * - Net
     - Node
   * - ``ca``, ``cb``
     - chopped nodes, switches to R1
   * - ``sp``, ``sn``
     - summing nodes, R1, R2, C2 and the pair gates
   * - ``dp``, ``dn``
     - first-stage outputs
   * - ``tail``
     - pair sources and n-well
   * - ``cmfb``
     - CMFB output, the gates of the first-stage loads
   * - ``vbp``, ``vbn``
     - bias lines of the PMOS and NMOS mirrors
   * - ``vres``
     - top of the bias resistor, whose voltage follows the bias current

rfia_chop
---------

Four nfet_01v8 switches of 4/0.15 um. With ``chop`` high, ``inp`` reaches
``ap`` and ``inn`` reaches ``an``, and with ``chopb`` high the two are
crossed. Each chopped node carries two switches.

rfia_ota
--------

The PMOS tail (8 fingers of 12.5/2 um, gate ``vbp``) feeds the pair. The
first-stage loads are nfet_01v8 of 44 fingers of 4/8 um with their gates on
``cmfb``. Each second stage is an nfet_01v8 of 2 fingers of 4/0.5 um with a
PMOS load of 5 fingers mirrored from ``vbp``. The Miller capacitor of each
side (cap_mim_m3_1, 44.58 um square) has a res_xhigh_po nulling resistor
toward the first-stage output, and C2 (10.37 um square) lies across each R2.

The CMFB amplifier has two NMOS pairs, one for each output, each against
``vocm``. Each pair has split tails copied from ``vbn`` with three 0.35/100 um
res_xhigh_po units between the sources. The ``vocm`` devices of both pairs
feed one PMOS diode, whose mirror (twice its width) drives the NMOS diode on
``cmfb`` (half a first-stage load). The output devices feed a second PMOS diode of the
same size, so that both sides of each pair see the same drain voltage.

rfia_bias
---------

The beta multiplier holds a PMOS mirror over an NMOS diode (2 fingers of
4/2 um) in one branch, and a PMOS diode over an NMOS four times wider with the
bias resistor (res_xhigh_po, 1.41/33.98 um) in its source in the other. It
gives 1 uA at tt, 27 degC and 1.8 V. In the start-up circuit four 0.35/95.29 um
res_xhigh_po units pull the node ``su`` up while ``vbn`` is low, and ``su``
turns on a device that pulls ``vbp`` down. Once the core runs, a device on
``vbn`` holds ``su`` near ``vss``, and the pull device is off.

Drawn cells
-----------

The two central cells of ``rfia`` are drawn by Magic Tcl generators from
``rfia/sizes.tcl`` and signed off in DRC, LVS and extraction on their own. The
figures below come from ``make cell-figures`` (``doc/runs/cell_figures.txt``)
and from the sign-off run of 2026-12-20, which reports each cell's area as the
bounding box of its GDS.

rfia_pair
---------

The pair is a common-centroid array of 32 units, each a pfet_01v8 of two
12.5/1 um fingers, placed as a checkerboard of device A (gate ``gp``, drain
``dp``) and device B (gate ``gn``, drain ``dn``) in 8 rows of 4. A column of
dummy units tied to ``tail`` ends every row. Every unit sits in one n-well tied
to ``tail`` by an n+ tap ring, and a closed p+ substrate ring on ``vss``
surrounds the well. Each row carries metal2 buses, and metal3 straps join the
rows, mirrored between the two sides so that both see the same wiring.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``gp``, ``gn``
     - gates, the summing nodes of the amplifier
   * - ``dp``, ``dn``
     - drains, to the first-stage loads
   * - ``tail``
     - sources and n-well
   * - ``vss``
     - substrate ring

The guard-ring rule (``make guard-ring``) loads the GDS, flattens it, and fails
unless the p+ substrate tap closes around every well and device shape. It
fails on a ring with a 0.1 um gap, and on the build made with
``tests/faults/guard_ring.patch``.

rfia_res
--------

The array holds R1 and R2 of both halves as 28 res_xhigh_po units of
1.41/175.4 um in one row, with a dummy unit at each end. R1 of each half is
two strings of two units in parallel, and R2 is ten units in series. The sizes
give each half's R2 count on its own (``res.r2_series_p`` and
``res.r2_series_n``), and the generator and the netlist writer draw each half
from its own count. The sizer writes both equal, and the model refuses halves
of different counts. The feedback-resistor fault sets half n to seven. The order
is mirror-symmetric about the centre, so the centroid of each of the four
resistors falls on it, and the two halves alternate everywhere but beside the
centre. Each net runs on its own metal2 track above or below the row. The
summing nodes ``sp`` and ``sn`` have the track next to the array to
themselves, with a wider gap to the next track, because their capacitance to
ground costs common-mode rejection.

.. list-table::
   :header-rows: 1

   * - Port
     - Description
   * - ``ap``, ``an``
     - R1 inputs, from the chopper
   * - ``sp``, ``sn``
     - summing nodes
   * - ``op``, ``on``
     - R2 outputs, to the amplifier outputs
   * - ``vss``
     - substrate ring and resistor bodies

Figures
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Check
   * - ``rfia_pair`` area
     - 4031.4 um2
     - sign-off run
   * - ``rfia_res`` area
     - 11428 um2
     - sign-off run
   * - gate capacitance a side, extracted
     - 1.415 pF (``gp`` and ``gn`` alike)
     - 1.282 pF from the schematic, so the wiring adds 133 fF a side
   * - resistor unit at tt, extracted
     - 259.13 kOhm
     - 259.13 kOhm from the model card by hand
   * - resistor unit at high resistance
     - 297.99 kOhm
     - 297.98 kOhm by hand
   * - resistor unit at low resistance
     - 220.26 kOhm
     - 220.28 kOhm by hand
   * - R2/R1, each half
     - 10.000
     - unit counts

The gate capacitance is read at tt and 27 degC with 4 uA a side, the gates at
0.355 V and the drains at 0.3 V, from the AC gate current at 10 kHz with the
tail held at AC ground. The extracted netlist carries wiring capacitance only,
so the wiring resistance of the array is not in these figures. The resistor
values carry no temperature coefficient, because the kit's res_xhigh_po model
drops it in ngspice (see ``doc/traps.rst``).
