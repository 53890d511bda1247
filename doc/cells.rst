Cells
=====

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
two strings of two units in parallel, and R2 is ten units in series. The order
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
