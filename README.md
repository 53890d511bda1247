# Outlay

Outlay sizes analog blocks on SKY130 and carries them through layout, extraction and sign-off. Its first block is `rfia`, the chopper-first resistive-feedback instrumentation amplifier for multi-electrode EIT front ends, after Fig. 12(b) of the EIT circuits and systems review (Section IV.B). The specification is `signoff/rfia.limits.toml`, a locked copy that the project never edits.

The project holds the device tables, the sizer with its proof, the closed-loop model with its sizing report, the schematic of the whole block, its benches for the gain, supply, start-up and loop rows, and the two central cells of `rfia`, drawn by Magic Tcl generators from `rfia/sizes.tcl`:

| Cell | Contents | Drawn |
|---|---|---|
| `rfia` | the top cell: chopper, gain network, input pair, amplifier and bias | schematic only |
| `rfia_chop` | four NMOS switches, cross-coupled, driven by `chop` and `chopb` | schematic only |
| `rfia_pair` | the PMOS input pair, a common-centroid array of unit fingers with a dummy column at each end, in one n-well tied to the tail, inside a closed substrate guard ring | yes |
| `rfia_res` | the interdigitated res_xhigh_po array that holds R1 and R2 of both halves, with a dummy unit at each end | yes |
| `rfia_ota` | first-stage loads, tail, second stage and its loads, Miller capacitors with nulling resistors, C2, CMFB amplifier | schematic only |
| `rfia_bias` | beta multiplier with its res_xhigh_po resistor and the start-up circuit | schematic only |

The rows of the block are judged on the schematic until Release 3 draws it. doc/cells.rst describes the cells, doc/benches.rst the benches, and doc/measured.rst sets each measured row beside the model's prediction.

## Getting started

You need a machine with the SKY130 kit under `$PDK_ROOT` (`sky130A`), Magic, netgen, ngspice, KLayout and the `signoff` command on the PATH, and Tcl, GNU make, patch and gnuplot (`gnuplot-nox`) from Debian. `.ci/run` installs the Debian packages that are missing.

Two commands do all the work on a fresh clone, and each builds what it reads:

```
make        # build the layouts and tables, check the sizes, prove the devices, run the review checks and the sign-off
make test   # build the layouts and tables and run the own tests
```

`make` draws both cells with Magic, builds all 60 device and noise tables, and then runs the checks side by side (`make checks`): it compares the committed sizes, sizing report and schematics with what the sizer and the netlist writer give, runs the proof, both design-review checks and the capacitance check, and prints each part's lines together when the part ends. It closes with `signoff run signoff/rfia.toml`. `make test` builds the same layouts and tables and runs `tclsh tests/run.tcl -jobs JOBS`, which deals the test files to JOBS tclsh processes by the time that each file takes on one process (the table in `tests/run.tcl`, where a new file counts as 10 s). Each of these groups runs the shared set-up of `tests/all.tcl` and its own files in its own temporary folder (`build/tests/groupN`). Every line of a group is printed as it comes, prefixed with the group (`g1`, `g2`), and the run closes with the time and counts of each group and one `N passed, N failed` line for the whole suite. A group that stops without its count is counted as a failure. `tclsh tests/all.tcl` runs every test in one process, `-files 'noise.tcl fft.tcl'` limits it to those files, and `-match 'sizes-*'` (also taken by `tests/run.tcl`) runs only the tests whose names match. Each long step prints a line as each part of it ends. Magic's own output goes to `magic.log` in the run folder of each drawing (`build/runs/layout_CELL/`), and only the generator's lines, the DRC count and any warning or error are printed.

Tests that read, add up or judge the output of ngspice without being about the simulation itself take it from a recorded run in `tests/fixtures` (`with_fixture` in `tests/all.tcl` puts `tests/replay/ngspice` first on the PATH). The stand-in gives back the recorded output, exit status and written files of the run whose deck, included netlists and `.spiceinit` are the same, and fails when none is. When you change a deck or a netlist that such a test reads, record its fixture again with `env OUTLAY_RECORD=NAME tclsh tests/all.tcl -match 'TESTS'` (a comma list of names records several), which runs the real ngspice and rewrites the fixture's note (`tests/fixtures/NAME.txt`).

`.ci/run` runs these two commands one after the other from an empty build folder, so `make test` finds the tables and layouts that `make` built, prints the time of each step and the pending list, and fails when either command fails. The own test `make-test-builds-first` checks that `make test` would build them itself.

## Device tables

`make tables` sweeps nfet_01v8 and pfet_01v8 at every corner (tt, ss, ff, sf, fs) and temperature (-40, 27, 125 °C) and writes 30 device tables and 30 noise tables under build/tables, one ngspice run each, in parallel. `bin/outlay lookup` looks a bias up by gm/ID or ID/W and prints each quantity with its unit, with gm/W, gm/gds, fT and V* = 2/(gm/ID) derived from the table's columns. `bin/outlay help` lists the commands and `bin/outlay help COMMAND` gives the usage of one. doc/tables.rst describes the table sets, the format, the lookup and its accuracy.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain. `make signoff` runs `signoff run signoff/rfia.toml`, which checks DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction, the lock, the specification rows and the planted faults. Only a last line of `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that every item that failed is a row of `signoff/pending`, which CI prints. No release is cut while that list holds a row.

## Sizes

`rfia/sizes.tcl` holds every size that the schematics and layouts use, one `size NAME VALUE` line each. It is generated by `make size` (`bin/outlay size`, the rules in `rfia/sizing.tcl`), which reads the device tables at every corner and temperature and its targets from `signoff/rfia.limits.toml`. It writes its log to `doc/runs/size.txt` and the sizing report to `doc/sizing.rst`, which gives every row that the closed-loop model predicts at every point with its margin. Do not edit the sizes or the report by hand. `make netlist` writes the cell schematics in `rfia/schematic/` from the sizes, and CI checks that every committed schematic is what the netlist writer gives. doc/sizer.rst describes the rules, the width trade of the input pair and the proof.

| Size | Value | Reason |
|---|---|---|
| pair, each side | 16 units of 2 fingers, 12.5/1 um (400 um), 8 rows | least gate area of pair and loads within the noise row less 3 dB, tail margin kept |
| first-stage loads | nfet_01v8, 44 fingers of 4/8 um | flicker noise within the same allowance |
| resistor unit | res_xhigh_po, 1.41/175.4 um | the gain network takes 22.5 % of the noise row's power at its worst point |
| R1, each half | 2 units in series, 2 strings in parallel | one unit's value with a quarter of its mismatch variance |
| R2, each half | 10 units in series | gain R2/R1 = 10, the centre of the gain row |
| bias | 1 uA at tt, 27 degC and 1.8 V; 24.4 uA typical supply | the supply row with the card's resistor coefficient |
| C2, each half | cap_mim_m3_1, 10.37 x 10.37 um (0.221 pF) | 1.5 times the value that cancels the summing node's pole, the best differential margin of those tried |
| Cc, each side | cap_mim_m3_1, 44.58 x 44.58 um (4.0 pF) | the least for which both loops keep 5 degrees over their rows and the output common mode moves at most 100 mV for 5 % of load imbalance |
| Rz, each side | res_xhigh_po, 1.41/6.71 um (9.9 kOhm) | 1/gm2 at tt, 27 degC and 1.8 V |
| CMFB degeneration | 3 res_xhigh_po units of 0.35/100 um between the split tails of each CMFB pair | the fewest that keep the common-mode margin |
| CMFB output diode | nfet_01v8, 22 fingers of 4/8 um, half a first-stage load | a higher pole at the load gates, for the common-mode shift |

Every size is a finite decimal number inside the range of its kind, in um or as a count:

| Kind | Range |
|---|---|
| finger width | 0.42 to 100 um |
| channel length | 0.15 to 100 um |
| resistor width | 0.35 to 5.73 um |
| resistor length | 0.5 to 1000 um |
| capacitor side | 2 to 100 um |
| count | 1 to 1000 |

The lower ends are the kit's least drawn sizes. The reader refuses any other value (`Inf`, `0x10`, `010` or `1e400`, for example) with the file, line, key and value, and a generator that refuses its sizes exits 1 and leaves the old GDS in place. A generator refuses a missing or garbled sizes file, and the `rfia_res` generator refuses a resistor width outside the kit's fixed set (0.35, 0.69, 1.41, 2.85 and 5.73 um), because Magic would clamp it with only a warning.

## Make targets

| Target | What it does |
|---|---|
| `make` | builds the layouts and tables, runs the size and netlist checks, the proof, the design-review checks and the capacitance check side by side (`make checks`), then the sign-off |
| `make checks` | the size check, the netlist check, the proof, both design-review checks and the capacitance check at once, each part's lines printed when it ends |
| `make layout` | builds build/gds/rfia_pair.gds and build/gds/rfia_res.gds |
| `make tables` | builds every device and noise table (`JOBS` sets the parallel runs) |
| `make charts L=1` | draws ID/W, gm/gds and fT against gm/ID at one L for every corner and temperature, under build/charts |
| `make lookup-error` | compares table lookups between grid points with a direct .op at tt, ss and ff, -40 and 125 °C, and writes doc/runs/lookup_error.txt |
| `make cap-check` | measures Cgg and Cgd of both table devices with an AC run between grid points at ss and ff, -40 and 125 °C, and fails when one lies more than 2 % from the table lookup |
| `make tables-bench` | rebuilds the tables from clean and writes their time and size to doc/runs/tables_bench.txt |
| `make size` | sizes rfia from the tables into rfia/sizes.tcl and writes doc/runs/size.txt and doc/sizing.rst |
| `make size-check` | sizes into build/size and compares with rfia/sizes.tcl and doc/sizing.rst |
| `make netlist` | writes the cell schematics from the sizes (`make netlist-check` compares them) |
| `make proof` | compares the id, gm, gds and cgg of every sized device with a direct .op at all 15 table points; fails over 5 % |
| `make guard-ring` | runs the guard-ring rule on the drawn pair |
| `make probe-length` | scans drain current and gds/ID against L where the kit's models are not smooth, into doc/runs/length_probe.txt (outside CI) |
| `make probe-pair` | runs the input pair probe over corners and temperature (outside CI) |
| `make probe-load-noise` | compares the drain noise of narrow and wide first-stage loads, into doc/runs/load_noise.txt (outside CI) |
| `make probe-mismatch` | measures the threshold spread of 600 mismatch samples of single and multi-finger devices and of the block's own instance lines, into doc/runs/mismatch_probe.txt (outside CI) |
| `make loop-run` | runs the loop bench at every point on the schematic, into doc/runs/loop.txt (outside CI) |
| `make review` | both design-review checks into build/review, and fails if either fails: `check-load-shift` (finding 1, an operating point with the first-stage loads 5 % wider and narrower at every point) and `check-card-tc` (finding 4, the supply bench on a copy with the card's resistor coefficient) |
| `make record-review` | runs `make review` and keeps its reports in doc/runs/load_shift.txt, card_tc_supply.txt and card_tc_supply.csv |
| `make noise-run` | runs the noise bench at every point on the schematic, into doc/runs/noise_schematic.txt (outside CI) |
| `make check-noise-prediction` | runs the noise bench at every point and holds each against the Noise table of the committed doc/sizing.rst within 0.5 dB; the fault `pair_width_prediction` runs it |
| `make cmrr-schematic` | runs the cmrr bench over its 210 samples on the schematic, into doc/runs/cmrr_schematic.txt (outside CI) |
| `make cmrr-inband` | the in-band CMRR from running-chopper transients at the tt samples, into doc/runs/cmrr_inband.txt (outside CI, after `make cmrr-schematic`; `CMRR_SAMPLES=30` runs all) |
| `make thd-step`, `make thd-run`, `make thd-fund` | the distortion bench's step and settling study, its run of both rows on the schematic, and its fundamental against the ac gain, into doc/runs/thd_*.txt (outside CI) |
| `make startup-step` | the start-up bench's step study after a survey of every point of its row, into doc/runs/startup_step.txt (outside CI; `STUDY_CORES` pins each run to a core) |
| `make supply-op` | the supply bench's held phases against the running chopper at every corner at 27 degC, into doc/runs/supply_op.txt (outside CI) |
| `make check-latch` | finds the latched first solution of a mismatch sample, and fails unless it has nodes outside the rails and the block recovers from a physical start near it, into doc/runs/latch.txt (outside CI) |
| `make measured LABEL=...` | writes doc/measured.rst from the values of a sign-off run and the closed-loop model (`VALUES`, `CARD`, `CARD_LABEL` and `NOISE_RUNS` name the inputs) |
| `make signoff` | builds the layouts and tables and runs the sign-off |
| `make budget CI_LOG=...` | times one run of every bench alone on core `CORE` at tt and at its slowest point in the full run `RUNS`, the stand-in's runs and the faults' make targets, with the step times of a `.ci/run` log, into doc/runs/budget.txt (outside CI) |
| `make budget-table` | writes the budget table of doc/benches.rst from doc/runs/budget.txt |
| `make standin` | writes the extracted stand-in of rfia under build/standin: the drawn pair extracted with RC and the resistor array with C by `signoff extract`, the other cells finger by finger, and a configuration for `signoff sim build/standin/rfia.toml BENCH --schematic` (outside CI) |
| `make test` | builds the layouts and every table and runs the own tests |

## Layout of the repository

| Path | Contents |
|---|---|
| `outlay/` | the Tcl package: sizes and limits readers, table sweep and lookup, sizer helpers, resistor, capacitor and threshold-mismatch models, network solver, proof, Magic helpers, netlist readers, the loop cutter and Tian's loop gain |
| `bin/outlay` | the front end (`sizes`, `table-sets`, `lookup`, `size`, `proof`, `help`) |
| `rfia/sizing.tcl` | the operating point, sizing rules, bias solve and report of rfia |
| `rfia/network.tcl` | the closed-loop model of rfia, the rules for its passives and the writer of doc/sizing.rst |
| `rfia/tables.tcl` | the table sets, one device and finger width each |
| `rfia/sizes.tcl` | the sizes, generated by `make size` |
| `rfia/schematic/` | the cell schematics, written by `netlist.tcl` from the sizes and the templates in `rfia/schematic/templates/` |
| `rfia/layout/` | Magic Tcl generators, one a cell, and the guard-ring rule |
| `rfia/benches/` | the benches that signoff runs, and probes |
| `rfia/measured.tcl` | the writer of doc/measured.rst |
| `rfia/budget.tcl`, `outlay/budget.tcl` | the time budget: bench timing, run counts from the limits and the configuration, budget.txt and its table |
| `rfia/standin.tcl` | the writer of the extracted stand-in under build/standin |
| `signoff/` | rfia.toml, the locked limits and the pending list |
| `tests/` | own tests and their runner (`tests/run.tcl`), inputs written here in tests/cases, files taken from runs in tests/fixtures with the recorded-run stand-in `tests/replay/ngspice`, fault patches in tests/faults |
| `doc/` | the design review, the sizing report, the traps met on this machine and run records |
