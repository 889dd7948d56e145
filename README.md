# whetleak

whetleak characterises the bitline leakage of the sky130 SRAM macros under mismatch. It sweeps the devices of each macro's own bitcell, replica and dummy cells in ngspice with the kit's mismatch models, fits the subthreshold law to every device instance, and checks the fitted currents against direct runs at biases the fit never saw. Later steps sum the fitted devices into a column's off-cell leakage (naive, Fenton-Wilkinson and Ho's modified Schwartz-Yeh), check that sum against a transistor-level Monte Carlo of a bitline slice, and write findings and a corrected leakage Liberty. Every figure is of the kit's SPICE netlist of the macro as shipped, whose bitcell devices carry no junction areas, which carries no wires, and whose BL1 and BR1 carry two bitline dummies per cell where the kit's layout has one. The layout's figures differ (port 1's leakage and the standby lower, BR0's at 100 C higher) and are not part of the findings or the Liberty. The design is in doc/method.rst and its review in doc/design_review.rst.

Built so far: extract, sweep, fit, predict, slice and findings for sky130_sram_1kbyte_1rw1r_32x256_8 at corner tt (tt_mm, 1.8 V, 0, 25 and 100 C), the macro's periphery and whole on shared models, checked against the kit's own device subcircuits, and the macro's standby leakage from its parts in three states and three data patterns, at nominal and under mismatch, with each sense amplifier in the held state that draws more, with the drawn tables and the array's mismatch factor checked against the slice, its input pin capacitance at 25 and 100 C, and a leakage Liberty for each of those temperatures, read by OpenSTA and mapped with Yosys. Everything else of the design is listed, with its reason, in signoff/pending.

## Set-up and use

Both commands do all set-up on a fresh machine, from the root of a clone. Every whetleak command works in the checkout it is started from: build/ and reports/ go under the working directory, which must hold signoff/whetleak.limits.toml. The first runs the main job on its default (the first macro at tt, 200 fit and 50 holdout samples, 200 slice and 200 cell_read samples). The second runs the fixed CI sample (50 fit and 20 holdout samples, 50 slice and 50 cell_read samples) and then the tests.

    python3 -m pip install -e . && whetleak run
    python3 -m pip install -e ".[test]" && whetleak run --ci && python3 -m pytest -q -n auto

In a clean-clone CI run of commit 943c891 on two cores, the second command took 1618 s and signoff 260 s. In one of commit 1b4c863 on two cores, while the host's other six cores ran a full macro step, they took 1910 s and 275 s. In one of commit e0e4715 on two cores, the second command took 2056 s and signoff 302 s. In one of commit 8a7607c on two cores of a faster host, the second command took 1404 s and signoff 147 s, on a host that runs one sweep deck of the earlier commit 1e5db5e alone in 9.1 s. In one of commit 6460388, on the same host while it ran a slice deck alone in about 12 s rather than 8.8 s, they took 1753 s and 369 s. doc/method.rst (Budgets) gives each step's time beside that of 1e5db5e.

| Command | What it does |
|---|---|
| `whetleak extract` | device roles of the array's leaf cells, the makeup of each bitline, and the periphery and whole macro on shared models, into build/extract/ |
| `whetleak equivalence --jobs J` | blocks of the macro at tt, ss and ff and a mismatch draw of nfet_01v8 and pfet_01v8, each on the kit's subcircuits and on shared models, into build/equivalence/ and reports/ |
| `whetleak benchmark [--kit-limit S]` | parse and operating point of the periphery and the whole macro on shared models and of the periphery on the kit's subcircuits, one run at a time, into reports/shared_models.txt |
| `whetleak benchmark --decks` | one deck of each kind alone, one after another (sweep, slice, cell_read, cell_standby, bitline roles, the periphery with tables, the column run and the whole macro), into reports/benchmarks.txt; benchmarks/decks.sh runs `whetleak extract` first and then this |
| `whetleak sweep --samples N --holdout M --jobs J` | one sweep deck per sample, fit seeds 1000 + k and holdout seeds 5000 + k, each with 20 instances of every role and 5 dummy-cell stacks, in build/sweep/ |
| `whetleak fit --samples N --holdout M` | the law per role and temperature, its gates, the dummy-cell stacks' mu_Y and sigma_Y with their holdout check, the report and the error histograms, in build/fit/ and reports/ |
| `whetleak predict --jobs J` | each bitline's off-cell leakage with every bitcell storing 0 on its BL side, by the naive, Fenton-Wilkinson and Schwartz-Yeh methods and its exact tail, in build/predict/ and reports/ |
| `whetleak slice --samples N --reads M --jobs J` | the bitline slice Monte Carlo (seeds 8000 + k) and cell reads (seeds 8500 + k), with one nominal run of each, in build/slice/ and reports/ |
| `whetleak findings --samples N --reads M --jobs J` | which method held, the fitted model against the slice, and the findings rows with margin, in build/findings/ and reports/ |
| `whetleak macro --cells N --samples K --slices S --reads R --jobs J [--ci]` | the macro's standby leakage in each state and data pattern from its parts (the periphery with a table per bitline, and cell_standby with N samples, seeds 8700 + k), each point run with every sense amplifier started BL low and then BR low, each bit taking the held state that draws more, checked by a run steered into those states, against the whole macro and a column of real cells steered the same way, and K macro samples under mismatch (seeds 8800 + k, 20 by default) in both starts, each bitline's table its own drawn column and the periphery its own delvto draw, with the drawn tables and the array's mismatch factor checked against the stored slice of S and R samples (200 each by default), and the steered runs above 25 C rerun with a tighter truncation error, into build/macro/ and reports/; `--ci` runs only the deselected state at 25 C with every cell storing 1, 2 samples and the CI slice |
| `whetleak pins` | each input pin's rise and fall capacitance, charge over swing, from one transient of the periphery on shared models at 25 and 100 C with every input on its own source and a window of its own, checked at each temperature against a second run of din0[0] alone, into build/pins/ and reports/ |
| `whetleak liberty` | one leakage Liberty per temperature of the macro step (liberty/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib and _100C.lib), from the macro step's figures and the pin capacitance, read back with liberty-parser before it is written |
| `whetleak run [--ci]` | extract, equivalence, sweep, fit, predict, slice, macro and findings in turn, then pins and liberty (not with `--ci`) |
| `whetleak bench device`, `whetleak bench slice` | one sample of a bench that signoff runs |

Every step prints its own run time. `--jobs` sets the number of ngspice runs at once (one core each); it defaults to the number of cores.

Counts are checked before anything runs. Fit and sweep `--samples` must lie from 50 to 200, `--holdout` must be at least 1, slice and findings `--samples` and `--reads` at least 10 (the count test needs its median), and `--jobs` at least 1. A count outside its range is refused with its argument, value and range, and the command exits 2. A run below the CI sample's counts (20 holdout, 50 slice or 50 cell_read samples) writes its results and report under build/ only and leaves reports/ alone. A build file that cannot be read, or lacks a figure that a step needs, stops the step with the file's name and exit 1.

The committed report reports/macro_leakage_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt was made by `whetleak macro --jobs 8 --slices 50 --reads 50 --samples 10`, on the fit and slice of `whetleak run --ci`, and names that command. Its runs were made over four invocations of that command (the first with `--jobs 6`): the first two stopped on runs that had not settled and on a latch between its sides, the third on a steered run that missed (design review V7 and V8), and each later invocation found the earlier runs in build/ by their keys, so the report's own run time is the last invocation's. For each leakage state, data pattern and temperature it gives the leakage with every bit in its held state that draws more and in its other held state, the periphery's supply current with its rest and each port's bits, the array's part, the settling time and the control blocks' shares, with the kit Liberty's 9.516 uW beside them. It then gives the largest pattern, per port the bits whose each start held and the mean bit current of each state, the macro samples under mismatch (mean, standard error, the other held state's mean, median, smallest and largest, the mean over nominal, the control blocks' share, the held states and the settled voltages of each bitline kind), the drawn tables against the slice at VDD, 1.35 and 0.9 V, the array's mismatch factor against the slice's, each steered run against its combination, the L1 reruns, the settled replica and data bitlines and sense amplifier states, the roles and counts on every bitline, the checks against the whole macro and the column of real cells, each leaf cell's standby current, and the run time of each kind of run. `whetleak run --ci` runs the deselected state alone and leaves this report alone.

## Sign-off

The project needs the machine's `signoff` command, which is not a package of any registry. CI runs `signoff run signoff/whetleak.toml` after the tests and fails when it fails. Its liberty check reads the 25 C library at corner tt and the 100 C library at corner tt_100C. Only a last line of SIGNOFF PASS is signed off. signoff judges only the rows that the configuration holds, so it can pass while signoff/pending still lists parts of the design that are not built. CI prints that list after signoff, and while it holds a row there is no release.

## Packages

numpy, scipy, matplotlib and liberty-parser come from PyPI, and pytest with pytest-xdist for the tests, which run one worker per core that the process may use. liberty-parser reads the kit's macro Liberty for the comparisons in the macro leakage and findings reports, and reads back every Liberty that `whetleak liberty` writes. ngspice (45), OpenSTA (`sta`, 3.1.0) and Yosys come with the machine, and the tests fail when sta or yosys is missing; .ci/run installs Debian's ngspice only where none is found. The kit (sky130A) is read from $PDK_ROOT.

## Results

The committed report reports/shared_equivalence_sky130_sram_1kbyte_1rw1r_32x256_8.txt was made by `whetleak run --ci`. For each nominal section (tt, ss, ff) and block it gives the number of node voltages, device nodes and source currents compared and the worst difference, and for nfet_01v8 and pfet_01v8 the mean and sigma of ln(I) of 1,000 instances in each form with the difference in standard errors and the worst instance with the kit's own drawn delvto. The committed report reports/shared_models.txt was made by `whetleak benchmark` and names that command. It gives the run time, ngspice's parse and analysis times, the peak memory and the supply current of each operating point. `whetleak benchmark` is not part of CI. It takes about 8 minutes of one core, most of it the whole macro on ngspice's default solver, and the periphery on the kit's subcircuits needs over 5 GB. The tests run the first macro's periphery in both forms and compare their supply currents.

The committed report reports/benchmarks.txt was made by `whetleak benchmark --decks` and names that command and the host. For each kind of deck it gives the wall time, ngspice's parse and analysis time, its Newton iterations, the peak memory and the samples (or runs) per core-minute; a standby run is its settling transient and its refining operating point, timed apart. It is a benchmark, not a test, and not part of CI. It took 625 s of one core, 401 s of it the whole macro's transient.

The committed report reports/fit_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt was made by `whetleak run --ci` and names that command. It gives I0, m, Vt and the constant-current Vt per role and temperature, the gate figures of the fit and holdout samples, the dummy-cell stacks with their holdout check, and text histograms of the error at the check points. The same run writes the histograms as a PNG into build/fit/.

The committed report reports/predict_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt was made by the same run. For each data bitline and temperature it gives the devices and dummy-cell stacks summed, mu_Y and sigma_Y of each role and of the stacks, the floor, the mean, sigma and the 0.99865 and 1 - 1e-9 quantiles by each method and by tail.py with its bootstrap interval, the Fenton-Wilkinson bound from the fitted m, and each method's error against plain Monte Carlo.

The committed report reports/slice_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt was made by `whetleak run --ci --jobs 7` and names that command. It gives the number of flipped cells, each bitline's current (BL0, BR0, BL1, BR1) and the supply current at every temperature with mean, median, 90th and 98th percentile, its nominal value and the mismatch factor, the read current of each port at every temperature with read_low_3sigma and its interval, the slice's reads against cell_read at 25 C, each deck's run time, and text histograms of the bitline currents. The same run writes the histograms as a PNG into build/slice/.

The committed report reports/findings_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt was made by `whetleak findings --samples 50 --reads 50 --jobs 6` on that run's fit and slice and on the committed macro report's run, and names that command. `whetleak run --ci` writes its findings into build/ only, because its macro step runs the deselected state alone. It gives one row per bitline and temperature with n_access, n_dummy, leak_mean, leak_3sigma and leak_6sigma with their intervals, read_low_3sigma, the margin and the junction share, and the least margin. It then gives each method's error against the exact sum of the same fitted devices and where it held, the count of slice draws above the model's quantiles with the acceptance range and verdict, the median shift that count resolves, the leakage of each state and temperature in the kit's Liberty (liberty_kit) and in ours (liberty_own, with its standard error, nominal and the array's share), the Fenton-Wilkinson bound, and text histograms of the slice against the model. The same run writes the rows as a CSV and each method's CDF against the slice as a PNG into build/findings/.

The committed report reports/pin_capacitance_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt was made by `whetleak pins` and names that command. At 25 and 100 C it gives each input pin's charge, swing and capacitance on its rising and falling edge with their difference, the checks with their bounds, and the run time of each deck.

The committed libraries liberty/sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib and _100C.lib were made by `whetleak liberty` from the committed macro report's run and the committed pin report's run, and name all three commands in their first comments. Each carries the macro's area, pins, buses and pin capacitance, and leakage_power for the states deselected (csb0 & csb1) and port 0 selected (!csb0 & csb1). Port 1 selected is left out of both and named in its comment with its row of signoff/pending. The cell has no function and no timing arcs, so it serves power and area, not timing. The tests read both libraries with sta/read_libs.tcl in OpenSTA, where any warning fails, and compare report_power's leakage of each state with the macro report's figure within 1%, and map tests/cases/yosys_macro_glue.v with each library and the kit's sky130_fd_sc_hd library by yosys/map.ys, whose area of the macro must be the LEF's.
