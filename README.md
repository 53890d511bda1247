# Outlay

Outlay sizes analog blocks on SKY130 and carries them through layout, extraction and sign-off. Its first block is `rfia`, the chopper-first resistive-feedback instrumentation amplifier for multi-electrode EIT front ends, after Fig. 12(b) of the EIT circuits and systems review (Section IV.B). The specification is `signoff/rfia.limits.toml`, a locked copy that the project never edits.

This release holds the two central cells of `rfia`, drawn by Magic Tcl generators from `rfia/sizes.tcl`:

| Cell | Contents |
|---|---|
| `rfia_pair` | the PMOS input pair, a common-centroid array of unit fingers with a dummy column at each end, in one n-well tied to the tail, inside a closed substrate guard ring |
| `rfia_res` | the interdigitated res_xhigh_po array that holds R1 and R2 of both halves, with a dummy unit at each end |

## Getting started

You need a machine with the SKY130 kit under `$PDK_ROOT` (`sky130A`), Magic, netgen, ngspice, KLayout and the `signoff` command on the PATH, and Tcl, GNU make, patch and gnuplot (`gnuplot-nox`) from Debian. `.ci/run` installs the Debian packages that are missing.

Two commands do all the work on a fresh clone:

```
make        # build every layout from source and run the sign-off
make test   # build the layouts and run the own tests
```

`make test` builds the tt, 27 °C tables that the tests read and runs `tclsh tests/all.tcl`, which reports each test as it runs and closes with an `N passed, N failed` line.

## Device tables

`make tables` sweeps nfet_01v8 and pfet_01v8 at every corner (tt, ss, ff, sf, fs) and temperature (-40, 27, 125 °C) and writes 30 device tables and 30 noise tables under build/tables, one ngspice run each, in parallel. `bin/outlay lookup` looks a bias up by gm/ID or ID/W. doc/tables.rst describes the table sets, the format, the lookup and its accuracy.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain. `make signoff` runs `signoff run signoff/rfia.toml`, which checks DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the lock, the specification rows and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every item that failed is a row of `signoff/pending`, which CI prints. No release is cut while that list holds a row.

## Sizes

`rfia/sizes.tcl` holds every size that the schematics and layouts use, one `size NAME VALUE` line each. It is written by hand for now, and `outlay size` replaces it once the sizer lands. A generator refuses a missing or garbled sizes file, and the `rfia_res` generator refuses a resistor width outside the kit's fixed set (0.35, 0.69, 1.41, 2.85 and 5.73 um), because Magic would clamp it with only a warning.

| Size | Value | Reason |
|---|---|---|
| pair, each side | 12 units of 2 fingers, 12.5/1 um (300 um) | noise margin and tail headroom at sf, -40 °C, see doc/design_review.rst |
| resistor unit | res_xhigh_po, 1.41/169.2 um | about 250 kOhm at tt, and 0.3 % mismatch a unit |
| R1, each half | 2 units in series, 2 strings in parallel | one unit's value with a quarter of its mismatch variance |
| R2, each half | 10 units in series | gain R2/R1 = 10 |

## Make targets

| Target | What it does |
|---|---|
| `make layout` | builds build/gds/rfia_pair.gds and build/gds/rfia_res.gds |
| `make tables` | builds every device and noise table (`JOBS` sets the parallel runs) |
| `make charts L=1` | draws ID/W, gm/gds and fT against gm/ID at one L for every corner and temperature, under build/charts |
| `make lookup-error` | compares table lookups between grid points with a direct .op at tt, ss and ff, -40 and 125 °C, and writes doc/runs/lookup_error.txt |
| `make tables-bench` | rebuilds the tables from clean and writes their time and size to doc/runs/tables_bench.txt |
| `make guard-ring` | runs the guard-ring rule on the drawn pair |
| `make probe-length` | scans drain current and gds/ID against L where the kit's models are not smooth, into doc/runs/length_probe.txt (outside CI) |
| `make probe-pair` | runs the input pair probe over corners and temperature (outside CI) |
| `make signoff` | runs the sign-off |
| `make test` | runs the own tests |

## Layout of the repository

| Path | Contents |
|---|---|
| `outlay/` | the Tcl package: sizes reader, table sweep and lookup, Magic helpers, netlist readers |
| `bin/outlay` | the front end (`sizes`, `table-sets`, `lookup`) |
| `rfia/tables.tcl` | the table sets, one device and finger width each |
| `rfia/sizes.tcl` | the sizes |
| `rfia/schematic/` | hand-written SPICE, one file a cell |
| `rfia/layout/` | Magic Tcl generators, one a cell, and the guard-ring rule |
| `rfia/benches/` | probes and, later, the ngspice benches |
| `signoff/` | rfia.toml, the locked limits and the pending list |
| `tests/` | own tests, inputs in tests/cases, fault patches in tests/faults |
| `doc/` | the design review, the traps met on this machine and run records |
