Design review
=============

The plan was reviewed once before any design work (R1 to R10 and three findings from probing),
and a second time by reading the plan and the specification (cases 3.1 to 3.6). Building extract,
sweep and fit changed the plan in the places listed as A1 to A8, building predict in those
listed as B1 to B6, building the slice in C1 to C3, building the findings in D1 to D4,
building the shared-model netlists in E1 to E9, building the macro's standby leakage in H1, J1
to J4 and M1 to M8, bringing CI within its budget in N1 to N6, repairing the macro's standby
checks in Q1 to Q9, carrying mismatch through the macro's standby in J5 and S1 to S7, and
writing the leakage Liberty in W1 to W10, and taking each sense amplifier's held states in
T1, T3, T4 and V1 to V8. Those changes get the same review here. A row whose
part is not built yet names its row in signoff/pending.

Trials named below were short runs of our own: "the 12-sample trial" is the CI deck on fit seeds
1001 to 1012 and holdout seeds 5001 to 5004 at tt, fitted by a first version of fit.py.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - One Vds term in ln(I) and a window up to Vt_cc - 0.1 V missed the 5% gate by far (42% to
       73% at Vds 1.8 V in moderate inversion).
     - high
     - Weak inversion by the 2% slope rule, per instance and grid Vds. Per-instance Vt and B, a
       shared Vds term on seven grid Vds. See also A1 and A3. The CI run meets the gate with a worst
       fit_error_ratio of 0.66 (bitline dummy, 0 C).
     - device bench under signoff (fit_error); the gates of ``whetleak fit``; tests/test_fit.py
   * - R2
     - Holdout samples had no fitted Vt, so their currents came from the mean Vt.
     - high
     - A holdout sample gets its own Vt and B from its own grid points, with ln(I0) and D held.
     - holdout rows of ``whetleak fit``; tests/test_fit.py (held terms)
   * - R3
     - At the leakage bias the currents are 5 to 280 fA, so the 1 pA allowance passes any fit there.
     - high
     - leak_bias_error, relative, of the channel current and of the floor at Vgs = 0, Vds = VDD.
       Our own_error_ratio also takes 5% down to 2 fA at every check point (case 3.2).
     - device bench (leak_bias_error); tests/test_figures.py (one cell against a direct run)
   * - R4
     - A whole-macro deck did not finish parsing in 25 minutes, and signoff's logic run on a macro
       did not finish in 30.
     - high
     - The macro's leakage is built from parts, nominal and under mismatch (``whetleak
       macro``). The slice bench stands in for the macro's logic and arcs in signoff, with that
       reason written out.
     - signoff/whetleak.toml [[cell]]; the macro step's checks
   * - R5
     - The port-1 dummies (0.21/0.08, gate on ground) leak through their channels, 260 per BL1 or
       BR1, and were treated as a fixed floor.
     - high
     - extract gives roles by connection, and the bitline dummy is fitted as its own role. The
       older 32_256 macro ties both ends to the bitline, and extract finds them junction-only.
       Every method of predict takes the 260 dummies of BL1 as lognormal terms of their own.
     - tests/test_netlist.py (kit macro makeup, older macro); tests/test_predict.py (BL1 mean by
       hand, 390 terminals)
   * - R6
     - The mc section holds no mismatch, and rho from it came out negative.
     - medium
     - Not built yet.
     - pending corner:mc_correlated_vt
   * - R7
     - "Which approximation held" was decided by the noise of 50 fitted devices.
     - medium
     - 20 instances per role in each sweep deck, and 1,000 fitted devices per role in CI. "Held"
       compares each method with the exact sum of the same fitted model, 10^6 numpy columns in
       the body and tail.py at 1 - 1e-9, so the fit's noise does not enter it.
     - tests/test_findings.py (the exact sum holds, a mean 28% low does not; held just either
       side of 5%)
   * - R8
     - FW reads the 1 - 1e-9 quantile about 30% low for 128 cells at sigma_Y = 0.82.
     - high
     - tail.py, conditional Monte Carlo of the per-device model with a bootstrap interval. In the
       CI run FW reads BL0's 1 - 1e-9 quantile at 25 C 41% low (15.7 against 26.7 pA).
     - tests/test_tail.py (plain Monte Carlo at 1e-3, 128 cells at sigma_Y 0.8)
   * - R9
     - gmin 1e-15 put 1.6 fA on every drain, most of the floor at ss.
     - medium
     - gmin 1e-18 in every deck. The floor we fit at VDD is the 1e-14 A that BSIM3 gives a junction
       with no area.
     - tests/test_gmin.py (device half, ss 25 C and tt 0 C); tests/test_column.py (slice half,
       the same corners); tests/test_figures.py (floor)
   * - R10
     - log10 in B barely moves the macro's leakage, so no leakage band catches it.
     - medium
     - The two-point m test, through a [[fault]] command.
     - [[fault]] log10_in_B; tests/test_slope.py
   * - P1
     - The kit's Verilog model of the macros fails in iverilog.
     - low
     - The configuration gives no Verilog view.
     - signoff/whetleak.toml
   * - P2
     - signoff's command benches must read $SIGNOFF_NETLIST and show that mismatch acts, at seeds
       1 to N.
     - medium
     - The device bench extracts its roles from $SIGNOFF_NETLIST and the slice bench its leaf cells,
       and both include $SIGNOFF_HEADER. Our seeds start at 1001 (fit), 5001 (holdout), 8001
       (slice) and 8501 (cell_read), so signoff's samples are unseen by every step.
     - device and slice benches under signoff
   * - P3
     - The shipped Liberty gives 9.516 uW at every corner, mostly OpenRAM's 1 nW per bitcell.
     - low
     - Not built yet: the comparison in the findings.
     - pending report:findings

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 3.1
     - mu_Y without the drain term reads leakage 12 times low.
     - high
     - The plan's f(VDD) with g(VDD) = 0 carries the term, so the case does not hold for it. Our
       fit puts the zero of D at 0.1 V (A2), and predict takes each device's Y from its own fitted
       Vt_i and B_i at Vds = VDD, D(VDD)/B_i included.
     - device bench (leak_bias_error); tests/test_predict.py (one cell's predicted median against
       400 direct runs of the holdout samples); [[fault]] vds_term_left_out
   * - 3.2
     - The 1 pA allowance is 25 times one device's off current at 25 C.
     - high
     - Held for the specification's fit_error row. The locked leak_bias_error already judges the
       leakage bias relatively, and our own_error_ratio takes 5% down to 2 fA at every check point
       and at the leakage bias. The CI run meets it with a worst of 0.66.
     - own_error, a spec row of signoff/whetleak.toml on signoff's samples; ``whetleak fit``
       gates; tests/test_gate.py (2 fA just past the limit)
   * - 3.3
     - A bootstrap interval of the 99th percentile rejects an exact method in most runs.
     - medium
     - The model is judged by the count of slice draws above its quantiles, against the
       binomial range widened by the bootstrap spread of the fitted instances. leak_3sigma and
       leak_6sigma come from tail.py whichever method held.
     - tests/test_findings.py (count just inside and outside each end, spread that changes the
       verdict, review case L1's range); [[fault]] count_high_end_only
   * - 3.4
     - leak_6sigma from one lognormal is 200 times too likely.
     - high
     - tail.py gives the far quantiles, and the report prints the three methods beside it. The
       case reproduces: FW 290 and tail.py 400 cell medians.
     - tests/test_tail.py (review case 4)
   * - 3.5
     - The Liberty's mismatch factor is never compared with simulation.
     - high
     - The macro step compares the array's factor (one data column's drawn tables at VDD and
       its cells' cell_standby mean, over the same at nominal) with the slice's own mean over
       nominal, within 10% at 25 C, and fails when it misses. The CI sample gives 1.6784
       against 1.6714. The Liberty that carries it is not built yet.
     - tests/test_mismatch.py (just inside and outside, garbled input, the CI sample's check);
       pending report:liberty
   * - 3.6
     - The three leakage states would be the standby figure three times.
     - medium
     - One periphery run per state and data pattern, its registers clocked in and read back, a
       run in another state void. See H1 and J1 below.
     - tests/test_macro.py (forced register, states read back); ``whetleak macro``

Changes made while building
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - A1
     - A shared Vds term added to ln(I) left each instance a trend in Vds, because oxide mismatch
       changes DIBL with m. In the 12-sample trial the bitline dummy at 0 C reached a
       fit_error_ratio of 0.77 and 3.98% at the leakage bias.
     - medium
     - The Vds term is a voltage D(Vds) divided by the instance's own B. In the same trial: 0.56
       and 2.50%.
     - gates of ``whetleak fit``; device bench
   * - A2
     - With g(VDD) = 0, ln(I0) absorbs the drain term and Vt_i is no threshold at any measured Vds.
     - low
     - D is zero at 0.1 V, the Vds of the pinned constant-current threshold, and the off current
       carries D(VDD)/B_i explicitly.
     - tests/test_figures.py (D(VDD) by hand)
   * - A3
     - Straight lines between grid Vds missed the pull-up, whose D rises like ln(Vds) below 1 V:
       a mean error of -1.4% and a worst of 4.2% at 0 C in the 12-sample trial.
     - medium
     - A monotone cubic in Vds: -0.1% and 2.7% in the same trial.
     - tests/test_interpolation.py
   * - A4
     - The floor taken as a function of Vds alone missed the direct runs by up to 245% (bitline
       dummy, 1.8 V, 100 C, 12-sample trial), because BSIM3's substrate current is a share of the
       channel current.
     - high
     - floor = J(Vds) + k(Vds) Is, both fitted per grid Vds: within 0.8% in the same trial.
     - leak floor figure of the gates; tests/test_figures.py (J and k by hand from BSIM3)
   * - A5
     - The plan did not say whether the weak-inversion window belongs to the population or the
       instance. A low-Vt instance leaves weak inversion up to 75 mV earlier.
     - low
     - The window is found per instance and grid Vds. Check points must lie inside it at both
       neighbouring grid Vds.
     - tests/test_fit.py (just inside and past 2%)
   * - A6
     - signoff draws mismatch samples at one corner only; with three tt corners (0, 25, 100 C) it
       ran 20 samples at the first and none at the others.
     - medium
     - One signoff corner, tt at 25 C, and the device bench steps 0, 25 and 100 C inside its deck,
       as every sweep deck does, and prints the worst.
     - signoff run (20 samples, three temperatures each)
   * - A7
     - One echo per bias point made 47,000 lines that took 11 s of a 15 s deck at one temperature.
     - low
     - One line per device and sweep, holding the sweep's values. A three-temperature deck takes
       about 9 s.
     - tests/test_spice.py
   * - A8
     - With standard output and error merged, ngspice's warnings broke figure lines in every trial
       deck.
     - medium
     - spice.py keeps the two streams apart, and a figure with a value that is not a number voids
       the run.
     - tests/test_spice.py (garbled figure)

Changes made while building predict
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - B1
     - extract counted the access devices of the two dummy cells on each bitline as off access
       devices (130 in place of 128), though each sits in a stack with an off pull-down.
     - low
     - extract marks an access device whose inner node drives no gate of its cell. predict counts
       its junction in the floor and leaves its channel out until the slice gives it.
     - tests/test_netlist.py (stacked counts); pending predict:dummy_cell_stacks
   * - B2
     - pytest.approx with only a relative bound still allows 1e-12 absolute, so every comparison
       of a femtoampere current passed at any value within 1 pA. The tests of one cell at the
       leakage bias, the junction floor and the off-current median were void, and a patch that
       drops D(VDD)/B_i passed the new median test.
     - high
     - Every relative comparison in the tests sets abs=0. The landed figures pass it.
     - [[fault]] vds_term_left_out; tests/test_figures.py
   * - B3
     - The Schwartz-Yeh recursion depends on the order of its terms, so access and dummy given in
       either order gave different bitline figures.
     - low
     - Terms are summed in order of rising mu_Y.
     - tests/test_lognormal.py and tests/test_tail.py (both orders)
   * - B4
     - The naive method of a bitline with two roles has no closed form for its quantiles.
     - low
     - The sum of the two wide devices is integrated over one of them, and taken exactly where
       they are fully correlated.
     - tests/test_lognormal.py (against a draw, and by hand at rho = 1)
   * - B5
     - With every device equal (rho = 1) no device is strictly the largest, so the conditional
       estimator gives zero.
     - low
     - At rho = 1 the sum rises with the common factor alone and tail.py solves it directly.
     - tests/test_tail.py (n times one lognormal)
   * - B6
     - A bootstrap of 50 replicates with 10^4 draws each took 20 s for BL1 at one temperature on
       one core, so the 200 first planned would take over a minute a bitline and temperature.
     - low
     - 100 replicates of 5,000 draws. At 5,000 draws a replicate's Monte Carlo error is 0.3% of
       the current at 0.99865 and 0.05% at 1 - 1e-9 (BL0 and BL1, 25 C), small beside the spread
       the bootstrap measures (-25% to +32% at 1 - 1e-9 for BL1 at 25 C).
     - tests/test_tail.py (interval holds the point); report of ``whetleak run --ci``

Review of the slice plan
------------------------

The first landing's review and the review of the slice, findings, macro-leakage and Liberty plan
each found cases in the slice. The rows of the parts not built here stand with their own IDs in
the pending rows they name.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - A 200-sample slice put the bitline means within 3% of the prediction, yet FW and SY both
       failed the count test at the median, although each is within 1% of the exact sum of the
       same fitted model. The 2.8% standard error of mu_Y from 1,000 devices was taken for an
       error of the method.
     - high
     - Approximation error (each method against the exact sum of the same fitted model) and model
       error (the exact sum, with its bootstrap spread, against the slice) are judged apart. In
       the CI run FW and SY hold within 5% at every body quantile of BL0, BL1 and BR1 except SY
       at 0.99865 for BL1 and BR1 at 0 C, and the model holds at 0.5, 0.9 and 0.95 for BL0, BL1
       and BR1 at every temperature.
     - tests/test_findings.py (the exact sum holds, a mean 28% low does not; a model reading 10%
       high is reported high)
   * - L2
     - Reading every row of the slice in turn costs an operating point per row and port, about
       6 minutes a sample.
     - medium
     - cell_read.sp reads 64 cells of a port at once, each on its own bitline sources. The slice
       reads only its first and last row on each port. Its read currents agree with cell_read's
       by their means, and at nominal models exactly.
     - tests/test_column.py (slice against cell_read, nominal reads, read current by hand)
   * - F1
     - With every cell storing 0 on its BL side, BR0 carries no off channel and BR1 no access
       channel, so pooling BL with BR rejects every method.
     - high
     - Two independent data columns a deck, and every figure is kept per bitline. The four
       bitlines are four populations in the slice report, and predict sums each under the same
       data pattern: BR0 is its floor and BR1 its bitline dummies and floor. The margin uses the
       BL row of the same port.
     - tests/test_column.py (draws per bitline, BR0 floor, nominal slice by hand);
       tests/test_findings.py (every bitline and temperature has a row, margin by hand)
   * - F2
     - A rule that judges a quantile only when five draws lie above it makes the count test
       one-sided, so a model reading high at 0.9 is reported as not reached.
     - medium
     - The judged quantiles are fixed before counting by an expected count n(1 - q) of at least
       5, and both ends of the range are judged.
     - tests/test_findings.py (quantiles from the draw count, a model reading 10% high);
       [[fault]] count_high_end_only
   * - F3
     - The older macro ties both ends of its dummies to BL1 or BR1. Counting J(VDD) once per
       device reads BR1's floor a third low.
     - medium
     - extract counts terminals on each bitline, and predict gives each terminal the junction of
       its size. A device with no channel adds no substrate share. The older macro's sweep of
       that size is not built yet.
     - tests/test_netlist.py and tests/test_predict.py (a device with both ends on BR1 by hand);
       [[fault]] terminals_counted_once; pending macro:sram_1rw1r_32_256_8_sky130
   * - F6
     - The access devices of a dummy cell sit in a stack of two off devices and carry about a
       twelfth of an off access device's current. A dummy cell has no latch to read back.
     - low
     - The slice holds the dummy cells as the macro does, and only bitcells are read back. Their
       channels are in every slice figure. predict still leaves them out.
     - tests/test_column.py (nominal slice by hand); pending predict:dummy_cell_stacks

Changes made while building the slice
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - BR0 is not a floor alone. At 100 C the CI run's slice gives BR0 a mean of 2.37 pA, where
       130 junctions give 1.30 pA. The dummy-cell stacks and the 128 access devices onto Q_bar,
       which sits a little below VDD, carry the rest.
     - medium
     - The report gives BR0 as measured, and predict gives BR0 its floor alone. The count test
       reports that model reading low at every temperature of the CI run, most at 100 C (slice
       median 2.29 pA against 1.30 pA). At 25 C BR0 is within 5% of the fitted floor.
     - tests/test_column.py (BR0 floor at 25 C); findings of ``whetleak run --ci``; pending
       predict:dummy_cell_stacks
   * - C2
     - The slice and cell_read samples use different seeds, so the slice's rows and cell_read's
       cells are never the same device draw under mismatch.
     - low
     - Under mismatch their means are compared within two combined standard errors. At nominal
       models every cell is the same device, and there they agree within 1%.
     - tests/test_column.py (slice against cell_read, nominal reads)
   * - C3
     - A bitline or read current of the wrong sign, or a missing stored node, would pass into the
       figures.
     - medium
     - collect refuses a current that is not positive and a figure that is missing or garbled.
     - tests/test_column.py (reversed current, missing and garbled state lines)

Changes made while building the findings
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - predict summed BR0 and BR1 with every cell leaking onto them, so its BR rows repeated the
       BL rows and matched no bitline of the slice.
     - medium
     - predict sums every bitline with every bitcell storing 0 on its BL side, as the slice does.
       A BL row is also the complementary bitline of a read, which sets the margin.
     - tests/test_predict.py (tail rows of a floor alone); tests/test_findings.py (every row)
   * - D2
     - The read current was taken at 25 C only, so the margin at 0 and 100 C had no read figure.
     - medium
     - cell_read steps every temperature of the corner in one deck. In the CI run
       read_low_3sigma falls from 61.5 uA at 25 C to 54.1 uA at 100 C on port 0.
     - tests/test_column.py (the nominal read falls from 25 to 100 C; a bad line at one
       temperature fails)
   * - D3
     - With 1,000 fitted devices per role the bootstrap replicates of the model's median spread
       over about plus or minus 10% (BL0 at 25 C: 8.40 to 10.33 pA about 9.37 pA in the CI run),
       so the count test with 100 draws resolves median shifts of only 4% to 10%. It cannot show
       the 2.7% by which BL0's slice mean lies below the model at 25 C.
     - low
     - None in CI, whose budget sets the sample. The report prints the shift each bitline
       resolves. The full run (200 fit samples, 400 slice draws) narrows both.
     - findings of ``whetleak run --ci``
   * - D4
     - The exact sum from 10^6 columns of up to 388 devices, with 10^4 columns for each of the 100
       bootstrap replicates, took 42 s for BL1 at one temperature in a trial on one core.
     - low
     - Replicates take 5,000 columns, as tail.py's do. The Monte Carlo error of a replicate's 0.95
       quantile is then about 0.2% of the current, small beside the spread it measures.
     - findings of ``whetleak run --ci`` (run time)


Changes made while building the shared-model netlists
-----------------------------------------------------

Figures of the periphery and the whole macro come from reports/shared_models.txt
(``whetleak benchmark``), and those of the blocks and the mismatch draw from
reports/shared_equivalence_sky130_sram_1kbyte_1rw1r_32x256_8.txt (``whetleak run --ci``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - E1
     - On the kit's device subcircuits every FET instance carries its own copy of the kit's binned
       cards. The plan had the first macro's periphery (7,150 devices) unparsed after 14 minutes
       at 7 GB. With the combined library on this machine it parsed in 33.5 s and solved at a
       peak of 5.3 GB, against 6.1 s and 113 MB on shared models, and the whole macro (143,910
       devices) is out of reach at about 1 MB an instance.
     - high
     - netlist.py writes the periphery and the whole macro flat, on one top-level card per device
       kind and size, read from the kit's files at run time. The periphery drew 0.449259 uA in
       both forms. The whole macro solved in 77 s at 670 MB.
     - ``whetleak equivalence`` (blocks at tt, ss and ff, in CI); tests/test_shared.py;
       tests/test_benchmark.py (a small macro's periphery in both forms)
   * - E2
     - A top-level copy of every card bins an instance on the edge of two bins into the last
       card that holds it, while the kit's subcircuit takes the first (nfet_01v8 of W = 1.0 um,
       bins 32 and 40 at L = 0.15 um). The bins agree at tt, so a tt comparison passes, but at
       ss the write driver's net_7 read 41% off, a flip-flop node of the control logic 13% and
       the flip-flop's supply 2.7%.
     - high
     - The writer bins each instance as ngspice does, by L and W / NF times the option scale with
       limits met within 1e-9, and copies the first card that holds it. Every block then agrees
       within 0.0017% at tt, ss and ff.
     - ``whetleak equivalence``; tests/test_equivalence.py (a small macro at ss and ff, whose
       stacked split nodes follow one device's card); [[fault]] last_bin_on_an_edge
   * - E3
     - The plan said that leaving ad, as, pd, ps, sa, sb and sd off the M line moves the current
       by 22% at the leakage bias. It did not reproduce: for nfet_01v8 0.74/0.15 and pfet_01v8
       0.55/0.15 at Vgs = 0 and \|Vds\| = 1.8 V, at 25 and 100 C, the channel currents moved by
       under 1e-8 and the supply by 0.033%, below the 0.1% bound.
     - low
     - Every parameter of the kit's M line is written, 0 or not, because the kit passes them.
       A fault that drops them is not caught by a 0.1% bound, so none is listed.
     - tests/test_shared.py (every parameter of the kit's device line);
       tests/test_equivalence.py (one device of each kind at the leakage bias)
   * - E4
     - The macro gives m on 229 kit instance lines, 38 of them above 1. extract counted mult as a
       multiplier too, which ngspice does not do; mult only enters the kit's mismatch sigma.
     - medium
     - The shared form puts m on the M element and keeps mult in the sigma, and extract counts m
       alone. No macro uses mult, so no count changes. Writing m=1 everywhere moves the control
       logic's supply by 75% in the blocks.
     - tests/test_shared.py (the m=3 instance); [[fault]] m_left_off; the blocks' 38 device lines
       with m above 1
   * - E5
     - The latch devices and special_nfet_01v8 vary tox, vth0, voff and nfactor through AGAUSS
       inside their cards. On one shared card every instance of a size would share one draw.
     - medium
     - Their shared form holds those terms at their mean and is nominal only, and the writer
       refuses a card that reads a per-instance draw through a local parameter. The mismatch of
       nfet_01v8 and pfet_01v8 is a numpy draw of the kit's own delvto expression.
     - tests/test_shared.py (nominal kinds, the draw repeats under its seed); the mismatch draw
       of ``whetleak equivalence``
   * - E6
     - The mismatch draw is judged by its mean and sigma of ln(I) over 1,000 instances, which a
       wrong term in delvto alone could pass if it kept both.
     - medium
     - A third run sets each kit instance's own drawn delvto on the shared form. Every instance
       agreed within 1e-5 for both kinds, so delvto is all the kit varies in them. The mean and
       sigma differ by 0.13 to 0.28 standard errors of the difference, against a bound of 3.5.
     - ``whetleak equivalence``; tests/test_equivalence.py (each bound just inside and outside,
       both orders)
   * - E7
     - The unclocked periphery's operating point from the zero start did not converge by
       Newton, gmin stepping failed, and source stepping left all 55 flip-flops at 0.886 V with
       4.3 mA of supply current, in a trial of the benchmark deck.
     - medium
     - The benchmark takes gmin stepping first and holds every flip-flop at its tied input
       through 1 kOhm, and reads every output back. The macro's standby figure needs the
       clocked state, which the macro step sets and reads back.
     - reports/shared_models.txt (0 of 55 flip-flops between rails); tests/test_benchmark.py
   * - E8
     - ngspice reads a bracket in a node name (a0[0]) as an index, so v() of a macro net failed
       with an error line while the run went on and printed the previous value.
     - low
     - Outputs are read through a unit-gain copy on a plain name, and any error line voids a
       benchmark run.
     - tests/test_benchmark.py (an error line fails)
   * - E9
     - With ngspice's default SPARSE solver the whole macro's operating point took 342 s, 303 s
       of it in the analysis, most of that factoring the matrix. That would leave little of CI's
       budget for the next issue's whole-macro check.
     - medium
     - The macro decks use KLU: 77 s, with the supply current within 3e-6 of SPARSE's (77.2941
       against 77.2943 uA). The periphery's differs by 2.6e-4 between the solvers, inside the
       convergence of its leakage currents.
     - reports/shared_models.txt (both solvers); tests/test_benchmark.py (a small macro's
       periphery with both solvers within 0.1%)

Repairs after the review of what landed
---------------------------------------

Figures come from reports/fit_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt and the findings report of
``whetleak run --ci``, and from tests/test_tail.py and tests/test_stacks.py.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - K1
     - With rho > 0 tail.py drew the common factor, which never neared z = 6 in 10^5 draws. For
       128 devices at sigma_Y 0.82 and rho 0.3 the 1 - 1e-9 quantile read 1740 with a stated
       error of 1.9%, against about 2390 by hand.
     - high
     - The factor is integrated on a fixed grid from z = 9 down, with the conditional estimate
       of the independent rest at each point, and the stated error adds the grid's own. The case
       now reads 2466 with a stated error of 0.027%. rho = 0 keeps its figures.
     - tests/test_tail.py (hand case, rho = 0.999 against rho = 1, halved step, rho = 0
       unchanged); [[fault]] factor_drawn_again
   * - K2
     - predict left the dummy cells' stacks out, and the count test read BR0 low at every
       temperature (slice median 2.29 pA against 1.30 pA at 100 C).
     - high
     - The sweep deck holds 5 stacks a sample, a group of their own in every sum. BR0 now holds
       at every judged quantile and temperature (model median 2.355 pA at 100 C).
     - tests/test_stacks.py (the kit's dummy cell against the deck's stack, the lower device
       against the law); findings of ``whetleak run --ci``
   * - K3
     - Counts of 0 or below ran or failed with a wrong message, and ``whetleak fit --samples 3
       --holdout 1`` rewrote the committed fit report.
     - medium
     - Every count is refused with its range and exit 2 before anything runs, and a run below the
       CI sample's counts leaves reports/ alone.
     - tests/test_cli.py (each limit just inside and outside, holdout 19 against 20)
   * - K4
     - A truncated sweep result or one without an array ended in a traceback.
     - medium
     - A damaged or incomplete build file stops the step with its name and exit 1.
     - tests/test_cli.py (both damaged sweep results, directly and through the command)
   * - G1
     - Stacks on the sweep grid would have cost CI minutes. Held at 0 V with a floating inner
       node, 5 stacks still made the deck a third longer.
     - high
     - The stacks are measured at one operating point per temperature, their inner nodes held by
       1 kOhm through the sweeps. Three runs alone: 7.42 s without and 7.90 s with 5 stacks.
     - doc/method.rst, Budgets; tests/test_gmin.py (stack figures at a lower gmin)
   * - G3
     - A holdout bound on the fit's standard error alone fails a correct model often at few
       holdout samples. With each sample's own sigma, 5 holdout stacks could never read too
       wide.
     - medium
     - 3.5 standard errors of the difference, both sigma errors from the fitted sigma.
     - tests/test_stacks.py (each bound just inside and outside at 1 and 20 holdout samples)
   * - K5
     - BL1 with its stacks has three kinds, which the naive sum refused.
     - medium
     - The naive sum takes three wide devices on a two-axis grid, searched by Brent's method.
       Findings on two cores took 62 s against about 44 s.
     - tests/test_lognormal.py (three kinds against draws, with correlation, fully correlated)
   * - K6
     - Documents gave the kit netlist's figures as the macro's, but its layout has drawn
       junctions and one bitline dummy per cell on BL1 and BR1.
     - high
     - Every document names the figures as the netlist's.
     - signoff/pending, junctions:layout and layout:bitline_dummies

Building the macro's standby leakage
------------------------------------

H1 and J1 to J4 come from the review of the changed plan and its sense-amplifier probe. M1 to M8
were found while building. Figures come from reports/macro_leakage_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt
(``whetleak macro``) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - H1
     - A table of the array's mean current on bitlines held at VDD misses the standby state. With
       precharge off in a deselected port the bitlines settle below VDD, and half-on stages behind
       them carry nearly all of the supply current.
     - high
     - The settled state reached from precharge is the standby figure, with the precharged state
       and the settling time beside it. Every bitline, the replica bitlines included, is a table
       of its own column against its own voltage, for three data patterns.
     - the whole macro against the parts (``whetleak macro``, CI at 25 C deselected)
   * - J1
     - An operating point picks a state of each sense amplifier's leakage-loaded latch from its
       own guess.
     - high
     - Each state comes from a transient that starts with every bitline and latch node held at
       VDD. The operating point starts from the transient's end by nodesets, with direct Newton
       (gmin stepping left the nodesets and landed on the other state of port 1's bitlines), and
       must keep every bitline, latch node and read-back node within 5 mV and the supply within
       1%. Every latch is read back and compared with the whole macro.
     - tests/test_macro.py (refine bounds, sense amplifier in the other state); whole-macro check
   * - J2
     - ngspice interpolates a table linearly while the current grows exponentially.
     - high
     - Tables on 5 mV steps to 0.1 V and 10 mV steps above, from nominal runs of each role on
       the same voltages. A role that sinks to ground has I(0) = 0 from its own run. An access
       device with VDD inside sources current into a bitline near 0 V, so its table keeps the
       run's own value there (-41 fA at 25 C).
     - tests/test_macro.py (table against direct runs at every mid-point and in the last
       interval at 25 and 100 C, within 0.5% above 0.1 V; ngspice's reading of the element)
   * - J3
     - A table element is a pure current and loses the column's capacitance.
     - medium
     - Each table carries its column's capacitance, each role's charge over a swing from VDD to
       VDD/2 in the same nominal run (66 aF for every role of the first macro).
     - settling time against the periphery with one data column of real cells, supply and
       each of the column's bitlines within 20%
   * - J4
     - Every state, pattern and check in CI would cost about 33 minutes on two cores.
     - high
     - CI runs the deselected state with every cell storing 0 at 25 C (settling run, half-step
       rerun, the real column and the whole macro) and 10 cell_standby decks. The rest runs in
       ``whetleak macro`` and ``whetleak run``.
     - doc/method.rst, Budgets
   * - M1
     - A 0 V source in the supplies of the sense amplifiers and control blocks made a deck with
       real bitcells crawl after the clock edge (21 ns of transient in two minutes).
     - medium
     - Only the periphery's netlist has its supplies split for the shares. The whole macro and the
       column run are written without the split and read the total alone.
     - the whole-macro and column runs of ``whetleak macro``
   * - M2
     - With the trapezoidal rule the supply current rang by +-0.16 mA through the precharged hold,
       so the precharged figure read -164 uA.
     - medium
     - Gear integration in the periphery and column runs. The settling time moved from 7.25 to
       7.20 ms. The whole macro under Gear stopped on a time step too small 2 ns into the
       transient, and keeps the trapezoidal rule (43.2075 uA against 43.1914 uA from the parts in
       a trial).
     - half-step rerun; precharged figures in the report; whole-macro check
   * - M3
     - Slow internal nodes (stacked NAND3 inputs of the row decoders) kept drifting at the
       transient's end, and a refine bound on every node voided correct runs.
     - low
     - The bound covers the bitlines, the latch nodes and the read-back nodes.
     - tests/test_macro.py (refine bounds)
   * - M4
     - A Liberty leakage state names only csb0 and csb1, but a selected port with the clock low
       has a word line on. A first read-back also asked for p_en_bar low in a selected port and
       voided every selected run, because the delay chain inverts the replica bitline and
       p_en_bar = NAND(gated_clk_buf, rbl_bl_delay) stays high while that bitline is high.
     - medium
     - The clock is held high after its edge, where no word line is on. p_en_bar is asked to be
       high in a deselected port only, and read back and reported in a selected one.
     - tests/test_macro.py (states read back); read-back of wl_en and p_en_bar in every run
   * - M5
     - The whole macro's refining operating point from 3,600 nodesets had not finished after
       seven minutes.
     - medium
     - The whole macro reads the transient's end, which must itself have settled in the first
       half of the transient. The parts' refinement moved the supply by 0.14% in a trial.
     - whole-macro check
   * - M6
     - At 0 C the settling transient of the periphery covered 37 us of its 127 ms in 200 s of one
       core, after passing the clock edge.
     - medium
     - Not fixed. The full run takes the check temperatures (25 and 100 C), and 0 C stands in
       signoff/pending.
     - pending macro:standby_0C
   * - M7
     - A table element sits between its bitline and ground, so the channel current of an access
       device with VDD inside, which the real cell feeds from its supply into a sagging bitline,
       is fed from ground and left out of the supply current.
     - low
     - Not fixed, because it is far below every figure. In the nominal role run at 100 C that
       role's current at 0.6 V and above stays within 1e-18 A of its junction current, and every
       bitline settled at 0.86 V or above, so 128 such devices on each of 260 nets move the
       supply by under 4e-14 A against about 40 uA. A bitline that settles near 0 V would need
       a second element from the supply.
     - the role run of tests/test_macro.py (the table at 25 and 100 C)
   * - M8
     - Port 1 selected at 25 C reaches no settled state. With the clock high the precharge of a
       selected port follows its replica bitline through the inverting delay chain. Port 1's
       replica bitline leaks from 1.79 V down to 0.884 V in 3.29 ms, the chain fires, p_en_bar1
       pulses the precharge on and the bitline is recharged, so the supply current repeats every
       3.29 ms (a transient of the periphery with tables, every cell storing 0). A first run
       stopped on a time step too small at the second pulse.
     - high
     - Not fixed. The point is left out of the full run by name (config.STANDBY_LEFT_OUT) and
       stands in signoff/pending; its leakage needs the mean over one cycle of the precharge.
     - pending macro:port1_selected_25C


Bringing CI within its budget
-----------------------------

Figures come from two clean-clone CI runs side by side on one host, each pinned to two cores of
its own (taskset, an empty HOME, CI=true, each clone in its own Python environment): commit
1e5db5e on cores 0 and 1 and commit 8a7607c on cores 2 and 3. That host runs the sweep deck of
1e5db5e alone in 9.1 s (mean of three runs on an idle machine). The other times are of single
decks run alone, on an idle core where a row cites reports/benchmarks.txt (``whetleak benchmark
--decks``) and otherwise in a probe beside other work.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - N1
     - CI missed its 60 minutes on a slower host: 4393 s on two cores of a host that runs one
       sweep deck alone in 11.7 s. Side by side on our host, 1e5db5e took 2323 s (the README's
       test command 2101 s, signoff 222 s).
     - high
     - N2 to N5. 8a7607c took 1551 s on the same host (1404 s and 147 s), with every committed
       report's figures unchanged; only the slice report's run-time lines differ.
     - the paired runs; doc/method.rst, Budgets
   * - N2
     - ngspice spent about half of a sweep deck's time on the ``let`` and ``echo`` pair that
       printed each figure (12.6 s with them and 8.0 s without, its ``meas`` lines kept, in a
       probe).
     - medium
     - Each analysis is written to a binary raw file and its figures are declared beneath it as
       comments. spice.py reads them back rounded to six significant digits, the precision of
       ``echo``. All 128,160 values of one sweep deck and the 1,582 figures of one slice deck were
       equal to the printed ones.
     - tests/test_spice.py (figures by hand, rounding against ``echo``, missing, doubled and
       garbled declarations, a missing raw file); the report comparison of N1
   * - N3
     - ngspice repeats its model check at every analysis. With a copy of the cards for every
       instance it took 4.4 of 7.0 s of a slice deck's analysis in a probe (2.8 s are left in
       reports/benchmarks.txt). Skipped in every deck, it moved
       the equivalence report's ff rows in both forms of nfet_01v8 and pfet_01v8 (the dff
       block's supply current by 1.5%, from 5.030 to 4.955 nA), so the check changes what those
       cards compute at ff.
     - medium
     - The check is skipped only in the decks of the bitcell's latch devices (sweep, slice,
       cell_read, cell_standby, bitline roles), whose figures were equal to the last bit with and
       without it at tt_mm, ss_mm, ff_mm, sf_mm and fs_mm. Those decks other than the role deck
       also use KLU, which left every figure of a sweep and a slice deck the same at six digits.
     - tests/test_column.py (an ff slice with and without the check); the report comparison of N1
   * - N4
     - The column run crawled: its refining operating point took 45 Newton iterations of about
       2 s each (99 s alone in a probe), because ngspice scans every node of the circuit for each
       nodeset in every iteration, and the real column's own nodes had none.
     - medium
     - The column run also saves and nodesets its own cells' nodes. The refinement then takes 9
       iterations (24.6 s in reports/benchmarks.txt), and the CI column run 89 s against 202 s.
       Every figure of the CI macro report, and of a full ``whetleak macro`` run of 5215bc2 (every
       state, 25 and 100 C), stayed as committed.
     - tests/test_macro.py (the column's nodes kept in its runs only); the column checks of
       ``whetleak macro``
   * - N5
     - The macro step ran its cell_standby decks before the standby runs, and the slice, predict
       and findings pools handed their longest runs out last (the nominal slice after the 50
       cell_read decks, a BL1 tail after the BR0 ones).
     - low
     - One pool for the standby runs and the cell_standby decks behind them. Slice decks go out
       before cell_read decks, and the bitline tails of predict and findings by their device
       count.
     - tests/test_pool.py (order in both directions, results in the tasks' order)
   * - N6
     - Leads measured beside N2 to N5. A slice deck's operating points converge by direct Newton
       from their nodesets, about 45 iterations each, and none stepped gmin in the probe. The
       periphery's settling transient steps gmin for its first point by design (108 of 3,609
       iterations) and the whole macro's for 111 of 1,443. The whole macro's transient (401 s in
       reports/benchmarks.txt) is the macro step's longest run, with every other run of the step
       on the second core beside it. Of the tests, only the two-point slope simulated again a
       deck that ``whetleak run --ci`` had built.
     - low
     - The slope test fits sample 1001 from build/; the other tests that run ngspice are second
       simulations by design. Starting points were left as they are, because the iterations they
       could save are a small share. Loading the kit's library, about 3.5 s of every kit deck, is
       now the largest share of a sweep, cell_read or cell_standby deck.
     - tests/test_slope.py; reports/benchmarks.txt

Repairs of the macro's standby checks
-------------------------------------

These came from a review of the macro step by reading, with small experiments on a copy (cases J1,
K2 and K3 of the plan's design review). Figures come from the CI macro report of ``whetleak run
--ci`` and from reports/macro_leakage_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt (``whetleak macro
--jobs 6``) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - Q1
     - The gate of the column run judged it against the whole macro's reference (the periphery
       plus every leaf cell), although the column run holds one column of real cells. Four
       columns of 128 cells at 0.2 nA beside a 1 uA periphery, with a column run equal to the
       periphery plus its own cells, failed the gate (1.9843 against 1.8461 uW) while the report
       said met.
     - medium
     - The gate and the report take one function, which judges the column run against the
       periphery with tables plus the real column's own cells.
     - tests/test_macro.py (that case met, and the column run 6% off missed)
   * - Q2
     - Any failure of the whole macro above 25 C handed its check to the weaker column run: a run
       killed for memory, a deck error or any flagged line.
     - high
     - spice.py raises NonConvergence only where ngspice ended by itself and every flagged line is
       its own non-convergence report (time step too small, gmin or source stepping failed, no
       convergence) or its giving up. Only that lets the column run stand in; anything else is a
       miss.
     - tests/test_spice.py (a fake ngspice killed, with a deck error, with non-convergence and
       another error, and exiting 3); tests/test_macro.py (the stand-in rule)
   * - Q3
     - With the random pattern, columns 8, 15, 42 and 63 carry equal makeups on their two sides,
       so at nominal the latch race of their sense amplifiers is an exact tie that the solver
       decided. Port 1's sense amplifier array drew 10.87 uA deselected and 13.92 uA with port 0
       selected, with the same circuit and tables for port 1.
     - high
     - A bitline pair that a sense amplifier reads through the column mux is tied where both
       sides carry the same makeup. Each run of such a pattern is made twice, with the tied
       pairs' BL sides and then their BR sides starting from VDD/2, and the larger total is taken
       and named in the report.
     - tests/test_macro.py (the four tied columns of both ports, none in all 0 and all 1, both
       starts, the larger of both orders); the random rows of ``whetleak macro``, where the
       tied latches of port 1 follow their start in parts and whole alike
   * - Q4
     - A latch was read as "BL low" whenever its BL node lay below its BR node, with no margin.
       Port 0's sense amplifiers, cut off from their bitlines by the column mux, sit at 1.781 and
       1.797 V at 25 C and at 1.799 V on both nodes at 100 C, so their reading was noise.
     - medium
     - A latch whose nodes both lie above 90% of VDD reads both high. Otherwise nodes closer
       than 10% of VDD void the run.
     - tests/test_macro.py (just inside and outside the margin, both orders)
   * - Q5
     - The Liberty takes the largest pattern (every cell storing 1), but the whole-macro and
       column checks ran only every cell storing 0, where the sense amplifiers carry 0.02 of
       43.19 uA, so a fault in their share could not show (K3).
     - high
     - extract writes the whole macro and the column run for each pattern, each cell storing its
       value through its state resistors. CI's whole-macro, column, settling and half-step checks
       take every cell storing 1, and the full run checks every pattern against the whole macro
       at 25 and 100 C. In CI the whole macro gives 192.3189 uW against 192.2955 uW from the
       parts (-0.012%), with the worst bitline 0.005 mV apart and no sense amplifier in another
       state.
     - tests/test_macro.py (the all-1 parts against the whole macro); the fault
       sense_amplifiers_seeded
   * - Q6
     - Port 1's sense amplifiers hold either state in standby whatever their bitlines. With
       every cell storing 1 and port 1's BL sides starting from VDD/2, all 32 stay BL low and the
       periphery draws 43.19 uA against 106.83 uA from the race that starts at VDD (a probe of
       one parts run). The figures take the state of that race, not the state that a read
       leaves behind.
     - medium
     - None at the time; the row macro:sense_amp_history stood in signoff/pending. Fixed later by
       the held states: every point runs in both starts and each bit takes the held state that
       draws more (T1, T3 and T4 below).
     - the probe above; the full run of the held states
   * - Q7
     - The standby, cell_standby, slice and sweep caches compared the deck's text, whose .lib
       line names the model library but not its content, so after a kit update old results were
       taken while the role tables were made afresh.
     - medium
     - Each cache key carries a hash of the library and of every file that its section
       includes.
     - tests/test_keys.py (a copied kit with one vth0 moved in its last digit, a missing model
       file)
   * - Q8
     - build/ and reports/ sat beside the installed package, so a second clone sharing one
       Python environment read and wrote the first clone's build/.
     - medium
     - build/ and reports/ sit under the working directory, which must hold
       signoff/whetleak.limits.toml, else the step stops with that message.
     - tests/test_keys.py (two checkouts in one environment, a folder that is no checkout)
   * - Q9
     - Beyond the exact ties, the random pattern's columns lie near balance (64 plus or minus a
       few cells a side), and at 25 C their latch race is decided below the parts' precision.
       The parts miss the whole macro by -5.4% with the tied columns started BL low and -15.6%
       started BR low (6 and 7 of port 1's sense amplifiers in another state), the column run
       misses the parts in the same way, and sense amplifier 8 of port 1 follows the start
       deselected but not with port 0 selected. At 100 C every check of the random pattern
       meets.
     - high
     - The random pattern at 25 C was left out of the figures that the Liberty may take, under
       macro:random_pattern_25C with its measured error. The step fails where a point left out
       meets every check, so that the row is removed then. With every latch steered into its
       held state (T3 below), the full run of the held states met every check at 25 C, and the
       row was removed.
     - tests/test_macro.py (the listed miss test_random_pattern_gives_one_figure_in_both_states
       on the committed runs in tests/fixtures/standby_random, and the left-out rule)


Carrying mismatch through the macro's standby
---------------------------------------------

J5 comes from the plan's review of the standby-leakage change. S1 to S7 were found while
building.
Figures come from the macro report of ``whetleak run --ci`` unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - J5
     - A real column inside the periphery cannot see a wrong column, because the precharge
       devices' own mismatch spreads the settled voltage several times more than the column.
     - medium
     - The slice deck also holds every bitline at 1.35 and 0.9 V at 25 and 100 C, and the drawn
       tables of each slice bitline's makeup are checked against it by the mean and sigma of
       ln(I) at VDD and both voltages, within 3.5 standard errors of the difference. In CI every
       check met, the largest shift 1.10 standard errors.
     - tests/test_mismatch.py (mean and sigma just inside and outside in both directions, the
       CI sample's check); the fault drawn_drain_term_left_out
   * - S1
     - The drawn tables are resampled from 1,000 fitted instances, so their mean carries the
       fitted pool's own sampling error, about 3% in a device's mean, while 320 drawn columns
       give the mean of ln(I) a standard error near 0.5%. Judged by the columns' spread alone,
       a correct model fails: the findings report puts the fitted model's median of BR1 at 25 C
       4.8% below the slice's, with its bootstrap replicates spanning 42.9 to 54.2 pA.
     - high
     - The drawn side's standard errors are the spread of its mean and sigma over 100
       bootstrap replicates that redraw the fitted instances and then the columns.
     - tests/test_mismatch.py (one device a column against sigma^2 (1/200 + 1/300) by hand)
   * - S2
     - The fitted law holds from the grid's least Vds (0.05 V), while a table starts at 0 V,
       and the fitted junction term is flat below the grid, so a drawn table would not reach
       I(0) = 0.
     - low
     - Below 0.05 V, D is carried on linearly from its two lowest grid points and the junction
       falls as (1 - exp(-V / vT)) to meet the grid. No bitline settled below 0.13 V in the CI
       samples, so this region carries no figure.
     - tests/test_mismatch.py (D off the grid, in the last interval and below it; the junction
       by hand)
   * - S3
     - A dummy stack has no fitted law, only its current at VDD from the sweep.
     - low
     - A drawn stack takes one fitted stack's current at VDD and the nominal stack's shape over
       the voltages. Two stacks sit on each data bitline beside 128 access devices or more.
     - tests/test_mismatch.py (the pool's median device against the nominal role run at 0.9,
       1.35 and 1.8 V, within 5%, for every role)
   * - S4
     - A first probe wrote the mismatch periphery on the nominal section and ran it with the
       nominal library, where the kit's delvto expression multiplies the draw by
       mc_mm_switch = 0. The supply came out as the nominal run's, 43.1914 uA, to ten digits.
     - high
     - The sample's periphery is written on the corner's mismatch section and its deck reads
       that section with the sample's seed. The same probe on tt_mm gave 14.47 uA, with port 1's
       replica bitline at 1.226 V.
     - tests/test_mismatch.py (the sample's deck names the mismatch section and its seed); the
       CI samples, 53.1 to 122.9 uW against 77.7 uW at nominal
   * - S5
     - Case L1 of the plan's review: a first step longer than a latch's decision lets the
       solver pick its state under mismatch.
     - medium
     - No change. The clock edge and the release are breakpoints of the transient, so its steps
       are already short where the latches decide. A probe of the nominal parts (deselected,
       every cell storing 0, 25 C) with a 10 ns first step gave the same supply and settling time
       to ten digits. The rerun with a tighter truncation error that must leave every latch
       unchanged was built later (T4 below); in the full run of the held states no latch
       changed, and the row macro:latch_truncation_rerun was removed.
     - the full run's L1 RERUNS section
   * - S6
     - Under mismatch the periphery's own draw moves port 1's replica bitline from 0.865 V at
       nominal to between 0.475 and 1.045 V over 5 samples, and the delay chain's current with
       it, so 5 samples give the deselected mean a standard error of 13% (12.79 of 97.23 uW).
     - medium
     - CI keeps 5 samples as its check of the method, and the full run takes 20. A standard
       error target on the macro total belongs to the standby-by-blocks plan.
     - pending macro:standby_blocks
   * - S7
     - Port 1 selected at 100 C has no settled state in most samples under mismatch. In a run of
       5 samples (``whetleak macro --jobs 6 --slices 50 --reads 50 --samples 5``) seeds 8803
       and 8804 read port 1's address flip-flops high in every pattern, and seed 8805's
       refining operating point failed gmin stepping with every cell storing 0. A selected
       port's precharge follows its replica bitline through the delay chain (case K1 of the
       plan's design review), so a sample whose replica bitline fires the chain cycles.
     - high
     - Not fixed. Its samples are left out of the full run by name (config.MISMATCH_LEFT_OUT)
       and the point stands in signoff/pending; its nominal figure stays in the report.
     - pending macro:port1_selected_mismatch; tests/test_mismatch.py (the full plan)

Writing the leakage Liberty
---------------------------

W1 to W10 were found while building the pin capacitance, the Liberty and its readers. Figures come
from the libraries that ``whetleak liberty`` wrote on the committed macro report.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - W1
     - Port 1 selected is left out at 25 and 100 C by the macro step, and a Liberty whose
       leakage_power groups do not cover every state lets OpenSTA blend the carried states by
       the inputs' default duty. With csb0 high and csb1 low, report_power gives a figure that
       no run of ours made.
     - medium
     - The state is named in a comment at the library's head with its row of signoff/pending,
       and the reader test prints OpenSTA's blend for it as a warning instead of comparing it.
       The state enters the library when the macro step settles it.
     - tests/test_readers.py (each carried state within 1%); pending report:liberty_states
   * - W2
     - With two libraries that define the same cell, OpenSTA's link_design binds the cell of
       the first library read while report_power takes the leakage of the last, so the 25 C
       session reported the 100 C figures.
     - high
     - sta/read_libs.tcl reads every library together once, to catch a clash of library
       names, and then runs one OpenSTA session for each library.
     - tests/test_readers.py (every state of both libraries against its own temperature's
       figure)
   * - W3
     - Each state's value is the mean of the committed report's 5 samples under mismatch, whose
       standard error is up to 11% of the mean (45.13 of 398.23 uW deselected at 100 C).
     - medium
     - The standard error stands beside each value in its group's comment. The full run of 20
       samples and a target on the standard error belong to the standby-by-blocks plan. The
       committed report of the held states takes 10 samples, up to 6.7% (25.63 of 383.55 uW
       deselected at 100 C).
     - pending macro:standby_blocks
   * - W4
     - The kit's SPICE of the macro has no wires and, on most devices, no junction areas, so the
       pin capacitance is the charge of the gates that each pin drives, at one edge rate of
       100 ps. A pin's capacitance also moves with temperature (din0[0] 4.787 fF at 25 C and
       4.987 fF at 100 C).
     - low
     - Each library takes the pins measured at its own temperature. The method states that the
       figure is gate charge at one edge rate.
     - tests/test_pins.py (charge over swing by hand, every pin once at each temperature);
       tests/test_liberty.py (the committed pins against the pin report)
   * - W5
     - A macro step that misses its checks would leave the figures of an earlier run, from
       which the Liberty would then be written.
     - high
     - The macro step deletes its figures file when it starts and writes it only when every
       check met.
     - tests/test_liberty.py (missing, garbled and missed-factor figures fail, the earlier
       figures gone after a step that stops at its start)
   * - W6
     - The area printed with %.6g would round the LEF's 190712.55 um2 to 190713, which Yosys's
       stat then reports against the LEF.
     - medium
     - The area is written rounded to 1e-6 um2 with up to 12 significant digits.
     - tests/test_liberty.py (area from the LEF by hand); tests/test_readers.py (Yosys's area
       against the LEF within 0.01 um2)
   * - W7
     - OpenSTA reads an attribute it does not know, or a misspelt one, without a warning, so
       the reader script alone cannot catch a wrong attribute name.
     - medium
     - Before writing, liberty-parser reads the text back, and every figure that we mean to
       carry (names, area, leakage by when, directions, capacitances) must be found under its
       Liberty name. OpenSTA's leakage and Yosys's area are compared with our figures.
     - tests/test_liberty.py (read-back of swapped states and a wrong pin, the committed pins);
       tests/test_readers.py
   * - W8
     - The findings report now carries each state's liberty_own from the macro step's figures.
       ``whetleak run --ci`` runs the deselected state alone, so in CI it rewrote the committed
       report with no state under mismatch, and the test of liberty_own against the committed
       Liberty had nothing to compare.
     - medium
     - The macro step marks its figures as a CI run, and the findings step on such figures
       writes its report into build/ only. The committed report is made on a full macro run.
     - tests/test_findings.py (the report on a CI macro run stays in build/, liberty_own of the
       committed report against the committed Liberty)
   * - W9
     - The clean-clone CI run of this work took 2606 s on our host, over the 40 minutes that we
       hold it to. Its faults took 316 s, and the fault sense_amplifiers_seeded simulated the
       parts twice (137 s each), because a standby run's cache key held the netlist's path,
       which differs in signoff's copy of the checkout, so even the run without the fault
       missed the results that CI had made.
     - medium
     - A standby run's key holds the netlist by its content alone, which it already hashed. A
       run with the fault changes the deck's text and is still simulated.
     - tests/test_keys.py (one netlist in two places gives one key, another content or another
       include another); the fault sense_amplifiers_seeded
   * - W10
     - pytest ran on one core for 393 s while the other stayed idle.
     - medium
     - The README's test command runs pytest-xdist with one worker per core that the process
       may use (tests/conftest.py counts them by affinity, because psutil, where installed,
       gives xdist every core of the machine). Two runs in a row on two cores passed.
     - the clean-clone CI run named in Budgets

Held states of the sense amplifiers
-----------------------------------

T1, T3 and T4 come from the review of the held-state and replica-split plan; V1 to V8 were found
while building it. The CI figures are from ``whetleak macro --ci --jobs 7`` on this work's tree.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covering test or run
   * - T1
     - Bit blocks run as decks of their own pay the kit library's load each; five CI samples of
       64 bits in two starts with an L1 rerun come to about 1,280 runs, some 80 minutes on two
       cores.
     - high
     - Each bit's supply has its own 0 V source inside the whole-periphery sample, so two runs
       give both held states of all 64 bits. CI runs 2 samples in both starts and the steered
       run of the first, 5 runs as before; the nominal point adds one run (its steered run).
     - the CI budget line under Budgets in doc/method.rst; tests/test_held.py (every bit group
       and the rest against the supply)
   * - T3
     - With the figure in each bit's held state, the nominal checks against the whole macro and
       the column of real cells would still compare the race from precharge.
     - medium
     - The whole macro and the column run start from the steered state that the nominal
       combination chose, and the parts they are judged against are the steered parts run and
       the combined figure.
     - tests/test_macro.py (CI's steered whole macro with every cell storing 1 at 25 C); the
       fault sense_amplifiers_seeded
   * - T4
     - An L1 rerun of steered runs at 25 C cannot fail, because no race is decided there.
     - medium
     - No race is run. In the full run every steered run above 25 C, nominal and of the first
       macro sample, is run again with a first step of 10 ns and trtol 0.7, and its latches are
       compared with the first run's.
     - the full run's L1 RERUNS section; tests/test_held.py (latch changes in both orders),
       tests/test_macro.py (the rerun deck's analysis and option)
   * - V1
     - A supply split into groups whose rest is the supply less the groups sums to the supply by
       construction, so a bit read twice or a group left out would not show in the sum.
     - medium
     - The rest of the periphery has a 0 V source of its own (vrest), and every group and the
       rest are read apart from the supply's own source.
     - tests/test_held.py (CI's starts and steered run: groups and rest within 1e-6 of the
       supply)
   * - V2
     - A start that holds only the bitlines at VDD/2 cannot set a latch whose pass devices are
       off, and it competes with the other side's bitline through the mux.
     - medium
     - A start also holds the sense amplifier's own latch node on that side at VDD/2. The
       steered run gives no start to a latch whose chosen state is both high.
     - tests/test_macro.py (the nets of one bit's start in the deck); the steered checks in CI
   * - V3
     - A start feeds its VDD/2 nodes from a source of its own, so the supply current before the
       release is no longer the precharged state, and the precharged figure and the periphery at
       VDD would be wrong.
     - low
     - The report gives neither figure any more and says why.
     - the report's LEAKAGE section
   * - V4
     - The whole macro can start only once the nominal starts have chosen its state. Queued
       behind every start, it would run last, and by our estimate CI's macro step on two cores
       would end about one whole-macro run (about 450 s of one core) later.
     - medium
     - The step's pool takes runs by priority (the whole macro, then the nominal starts, then
       the rest), and each finished pair of starts puts its steered runs into the queue.
     - the CI budget line under Budgets in doc/method.rst
   * - V5
     - Under mismatch port 0's sense amplifiers hold a BR-low state that no nominal start
       reaches (both starts read both high at nominal): 26 of 64 bit draws in CI's two samples,
       35.8 nA a bit on average.
     - low
     - None needed: the figure takes that state where it holds, and the report gives each port's
       held shares.
     - the CI run's HELD STATES UNDER MISMATCH section
   * - V6
     - With each of the 66 supply groups fed through its own 0 V source straight from the supply
       net, the pin capacitance deck at 25 C found its operating point only by source stepping
       and then stopped at its first time point (time step too small at one pin's source). Fed
       from one node as the standby decks are, the deck at 100 C then failed dynamic gmin
       stepping (true gmin stepping completed, but a failed stepping voids a run).
     - medium
     - The pin deck feeds the groups from one node, through vrest for the rest, as the standby
       decks do (standby.supply_lines), and starts its operating point by Newton from its
       nodesets rather than by gmin stepping. In trials on the same decks this ran through at
       both temperatures; at 25 C Newton failed and dynamic gmin stepping completed. A deck on
       the periphery written without split supplies also ran through at 100 C.
     - ``whetleak pins`` on this work's periphery
       (reports/pin_capacitance_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt)
   * - V7
     - In the first full run (10 samples), 8 of the 240 sample runs under mismatch failed: 6
       whose supply still moved in the second half of the transient (two at 25 C, four at
       100 C), and 2 at 100 C (all 1, seed 8810, BR-low start, in both states) whose port-1
       latch settled with its nodes 0.179 V apart, just inside the 10% margin (1.795 against
       1.616 V). Made again with the transient 4 times longer, four of the first kind settled
       with every latch decided; the two of seed 8801 (all 1, 100 C, BL-low start) settled with
       a port-1 latch inside the margin (1.614 against 1.794 V), and seed 8810's latch settled
       where it was. Those two latches drew 22 nA and 122 nA in their bits.
     - medium
     - A periphery run that fails in either way is made once more, 4 times longer. In that run a
       latch still inside the margin is a settled state between its sides (the transient settled
       and the operating point kept its nodes), reads between, and counts in the combination as
       a state of its own. The report lists each run made again.
     - tests/test_macro.py (which failures are made again; a latch inside the margin in a run
       made longer); the full run's RUNS MADE AGAIN section
   * - V8
     - A state that only one start reached, and that is neither side (both high, or between),
       got no start in the steered run, which then settled in the other state. In the full run
       the steered run of seed 8801 missed its bit by -87% at 25 C (random, port 0's sense
       amplifier 11) and by -81% at 100 C (random, port 1's sense amplifier 26, whose BR-low
       start ended both high at 105 nA against 19.9 nA BL low).
     - high
     - Where the two starts reached two states, the steered run starts each bit with the start
       that reached its chosen state; where they reached one, with that state's own start, or
       none for a state that is neither side. Every steered run of the full run then met.
     - tests/test_held.py (the start of a state that one start reached); the full run's
       STEERED RUNS section
