Method
======

whetleak fits the subthreshold law to the devices of each macro's own bitcell, replica and
dummy cells, one population per role, corner and temperature. The later steps sum the fitted
devices into a bitline's off-cell leakage, and a transistor-level Monte Carlo of a bitline slice
gives the reference that the sums are judged against. This note covers what is built: extract,
sweep, fit, predict, slice and findings for sky130_sram_1kbyte_1rw1r_32x256_8 at corner tt, and
the macro's periphery and whole on shared models with their checks against the kit's
subcircuits. The plan and its review are kept beside the project, and doc/design_review.rst
records every finding and the changes we made to the plan.

Device roles
------------

extract reads the macro's SPICE from the kit, follows ``.include``, and walks
``replica_bitcell_array`` down to its leaf cells. Every device of a leaf cell gets a role from its
model, W, L and the nodes it has inside the cell. A device that matches no role, or more than one,
stops the run.

.. list-table::
   :header-rows: 1

   * - Role
     - Model, W/L (um)
     - Nodes inside the leaf cell
   * - access
     - special_nfet_latch, 0.21/0.15
     - gate on a word line, one end on a bitline
   * - pull-down
     - special_nfet_latch, 0.21/0.15
     - one end on ground, neither end on a bitline, gate not a word line
   * - pull-up
     - special_pfet_latch, 0.14/0.15
     - one end on the supply, neither end on a bitline, gate not a word line
   * - bitline dummy
     - special_nfet_latch, 0.21/0.08
     - gate on ground, one end on a bitline and the other on ground
   * - junction-only
     - any
     - drain and source on one node

The makeup of a data column comes from the nets that the array's bitcells touch. Every data
column of the first macro carries 128 bitcells and 2 dummy cells, so each bitline has 130 access
devices, and BL1 and BR1 also carry 260 bitline dummies. These are the netlist's counts. The
kit's layout has one bitline dummy per cell on BL1 and BR1, because the two dummies at each
cell's lower edge fall on those at its mirrored neighbour's upper edge, so every port-1 figure
holds for the netlist and reads high for the layout. The older sram_1rw1r_32_256_8_sky130
ties both ends of its dummies to the bitline, so extract finds 130 junction-only devices there in
their place. The first macro flattens to 143,910 device lines (144,528 devices with each line's
m counted), of which 136,760 are in the array.

Sweep deck
----------

whetleak/decks/device_sweep.sp holds 20 instances of every channel role for one sample. Each
instance has its own drain and source ammeters, and the p-channel devices see negated copies of
the gate and drain buses, so every device is biased at the same magnitudes. The instances use the
model and size that extract found, with no junction areas, exactly as the macro gives them. BSIM3
treats such a device as symmetric, so the deck drives the drain pin in every role.

Temperature is stepped inside the control block, so one sample keeps its mismatch at every
temperature. For each temperature the deck sweeps Vgs from 0 to 0.5 V in 25 mV steps at the grid
Vds (0.05, 0.1, 0.2, 0.45, 0.9, 1.35 and 1.8 V, plus the corner's VDD), sweeps the check points
halfway between grid points in both axes, and measures the constant-current threshold
(|Id| = 100 nA x W/L at |Vds| = 0.1 V). A figure holds a device's current over one Vgs sweep.
Every deck sets ``gmin=1e-18 abstol=1e-18 reltol=1e-4``.

The same deck holds 5 dummy-cell stacks, each an access device over an off device of the same
size (X6 over X5 in sky130_fd_bd_sram__openram_dp_cell_dummy, in the cell's terminal order) with
both gates at ground. They are measured at one operating point per temperature, after that
temperature's sweeps, with their bitline end at VDD on its own source. The deck prints the
current at each stack's bitline end, the lower device's source current and the inner node
voltage. Through the sweeps the stacks' bitline source is at 0 V and each inner node is held to
ground by 1 kOhm, raised to 1e20 Ohm for the operating point. A floating inner node, fed by
femtoamperes, made every sweep point slower and the deck about a third longer, while the held
stacks add about 6.5% to it (see Budgets). The stacks draw their own mismatch like every other
instance, and the role figures of the deck are the same to the last digit with and without them.

spice.py runs ``ngspice -b`` in the sample's own run folder with one thread, keeps standard output
and error apart, and voids the run on a non-zero exit, an error line, a failed measure, or a
figure that is missing, garbled, of the wrong length or of the wrong sign. Each analysis is
written to a binary raw file, and the figures taken from it are declared below it in the control
block as comments (``* figure is_access0_t25_g0 = i(vsaccess0)``). spice.py reads them back and
rounds each to six significant digits, the precision at which the decks printed their figures
with ``let`` and ``echo`` before, so every figure downstream is the same as then. A figure that
names no vector of its raw file, or follows no analysis, voids the run. The constant-current
threshold is still printed by ``meas``. The decks of the bitcell's devices (sweep, slice,
cell_read, cell_standby and the bitline roles) skip ngspice's model check, and all but the last
use KLU. Budgets gives what each change saved and why no figure moved. A fit sample k uses seed
1000 + k and a holdout sample 5000 + k.

Every step works in the checkout it is started from. build/ and reports/ sit under the working
directory, which must hold signoff/whetleak.limits.toml. A run kept in build/ is taken again only
where its deck's text, a hash of every model file that the deck's library section reads and,
for a standby run, the netlist it includes are all the same. The CI run (``whetleak run --ci`` on two cores) swept its
70 samples in 174 s, about 5 s of one core each (commit 8a7607c; see Budgets).

Fitted law
----------

For a role at one temperature we fit

.. code-block:: text

   ln(Is / W) = ln(I0) + ln(1 - exp(-Vds / vT)) + (Vgs + D(Vds) - Vt_i) / B_i,   B_i = m_i kT/q

Is is the source current, which carries no drain junction current. Vt_i and B_i belong to each
instance. ln(I0) and D are shared by the population. D is the shift that drain bias gives the
gate, in volts, tabulated at the grid Vds and zero at 0.1 V, the Vds of the constant-current
threshold. D(Vds) divided by the instance's own B follows each device's DIBL better than a shared
term in ln(I), because the instances differ in oxide as well as in threshold. Between grid points
D is a monotone (Fritsch-Carlson) cubic in Vds.

Weak inversion is found per instance and grid Vds: it runs from Vgs = 0 to the last grid point
before the local slope dVgs/d ln(Is) first leaves its first interval's value by 2%. An instance
needs three grid points at every Vds. The fit is least squares over those points, alternating
between the straight line of each instance and the shared D until no predicted ln(I) changes by
1e-6, in at most 10,000 alternations. The mean of Vt_i is then pinned to the mean constant-current
threshold, which sets ln(I0).

A new population (holdout samples, or a signoff sample) keeps ln(I0) and D and gets only its own
Vt_i and B_i, from its own grid points.

The off current of an instance at the bitline bias (Vgs = 0, Vds = VDD) is therefore

.. code-block:: text

   ln(I) = ln(W I0) + ln(1 - exp(-VDD / vT)) + (D(VDD) - Vt_i) / B_i

and the sums of lognormals to come must carry D(VDD)/B_i. For the access device at 25 C it is
about 2.1 in ln(I) (D(VDD) = 76 mV and m = 1.41 in the CI run's report).

Floor
-----

Drain current minus source current at Vgs = 0 is the floor. It is the drain junction, which BSIM3
takes as 1e-14 A when no junction area is given, plus the substrate current, which BSIM3 makes a
share of the channel current (alpha0, beta0) that grows steeply with Vds. We fit both terms at each
grid Vds over the population, ``floor = J(Vds) + k(Vds) Is``. At 1.8 V the CI run's report gives a
share k of 2.0e-3 for the access device and 3.8e-3 for the bitline dummy at 25 C. In the 12-sample
trial of doc/design_review.rst a floor without the share missed the direct runs by up to 245% at
100 C.

Bitline sums
------------

``whetleak predict`` sums the fitted devices of each data bitline with every bitcell storing 0 on
its BL side, the data pattern of the slice. The access channels of the bitcells then leak onto BL0
and BL1, and the access devices on BR0 and BR1 see Vds near 0. By symmetry a BL bitline is also
the complementary bitline of a read of its port with every other cell storing the opposite value,
the bitline that sets the read margin. An off access device and a bitline dummy each see Vgs = 0
and Vds = VDD, so each contributes one lognormal term with Y = ln(I) taken from its own fitted
Vt_i and B_i, D(VDD)/B_i included. mu_Y and sigma_Y of a role are the mean and standard deviation
of Y over its fitted instances. Each channel enters the sum multiplied by 1 + k(VDD), its
substrate share.

The floor counts device terminals on the bitline, not devices. Each terminal adds the junction
J(VDD) of its device's size, so a device with both ends on the bitline adds it twice. A device
with no channel takes the junction of the channel role of its model and size and adds no
substrate share. A terminal whose size has no fitted role stops the run. The older macro needs
this rule, because it ties both ends of each 0.21/0.08 dummy to BL1 or BR1.

.. list-table::
   :header-rows: 1

   * - Bitline
     - Off access devices
     - Bitline dummies
     - Dummy-cell stacks
     - Terminals in the floor
   * - BL0
     - 128
     - 0
     - 2
     - 128
   * - BR0
     - 0
     - 0
     - 2
     - 128
   * - BL1
     - 128
     - 260
     - 2
     - 388
   * - BR1
     - 0
     - 260
     - 2
     - 388

The two access devices of the dummy cells on each bitline are not off access devices. extract
finds each stack by its connection: the access device's inner node drives no gate and carries
one other device alone, an off device of the same model and size whose gate and other end are on
ground. An inner node that is neither a latch node nor such a stack stops the run. extract prints
the number of stacks per bitline.

The stacks are a term of their own in every method and in tail.py, with mu_Y and sigma_Y of
ln(I) per temperature taken over the sweep's fit samples (250 stacks in CI). I is the current at
the stack's bitline end, so it carries that end's junction and substrate share, and the floor
leaves those two terminals out. At 25 C most of a stack's current is junction current. One stack
at the nominal tt models (the deck of tests/test_stacks.py) draws 24.7 fA at its bitline end, of
which 2.8 fA flows through the lower channel, and the rest feeds the bitline-end junction and the
two junctions on the 30 mV inner node. At 100 C the lower channel carries 474 of 501 fA.

``whetleak fit`` checks the holdout stacks against the fit's. Their mean of ln(I) must lie within
3.5 standard errors of the difference, sqrt(SE_fit^2 + SE_holdout^2), of the fit's mean, and
their sigma within 3.5 errors of the fit's sigma, each sigma's error taken as
sigma_fit / sqrt(2 (n - 1)). A miss fails the step. Both sigma errors take the fitted sigma,
because with each sample's own sigma the 5 stacks of one holdout sample could never read too wide.

The three methods each take the terms as they are, access and dummy apart:

- naive: every role as one device of n times the width, with mean Vt unchanged and the Vt sigma
  divided by sqrt(n). The bitline is the sum of at most three such wide devices. With two, their
  quantiles come from numerical integration over one of them. With three (BL1 with its stacks),
  the first two follow a 451-point grid per axis over +-9 sigma through the Cholesky factor of
  their covariance, and the third is a normal tail in closed form.
- Fenton-Wilkinson: one lognormal with the exact mean and variance of the whole sum.
- Schwartz-Yeh in Ho's form: the pairwise recursion of equations (5) to (12) of Design Optimization
  of FinFET Domino Logic Considering the Width Quantization Property (section II.B), one device at
  a time, with G1, G2 and G3 by 64-point Gauss-Hermite quadrature. The terms are summed in order
  of rising mu_Y, so that the result does not depend on the order in which roles are given.

Correlation enters every method through a common normal factor that each device's Y carries with
weight sigma_Y sqrt(rho). In the recursion the running sum keeps its covariance with that factor,
which gives the covariance of w at each step. At corner tt the models are the kit's mismatch
section, so rho is 0; correlated Vt stands in signoff/pending.

tail.py gives the exact quantiles of the same sum by conditional Monte Carlo (Asmussen and
Kroese). For each draw of the other devices, the chance that a chosen device is the largest and
carries the sum past x is a normal tail in closed form, so the far tail needs no rare draws.
The point estimate uses 10^5 draws with seed 1. Its interval is the 2.5% to 97.5% range of 100
bootstrap replicates, each resampling the fitted instances of every role and taking 5,000 draws.
The interval therefore carries the sampling error of mu_Y and sigma_Y from 1,000 devices, which
dominates the Monte Carlo error (at most 0.1% of the current in the CI run).

With correlated Vt the common normal factor is not drawn. Drawn from its own distribution, it
never reaches the z of 6 that a 1 - 1e-9 quantile needs in 10^5 draws, and for 128 devices at
sigma_Y 0.82 and rho 0.3 the quantile read 1740 (mu_Y 0) with a stated error of 1.9%, against
about 2390 by the large-n hand figure n exp(mu_Y + sigma_Y^2 (1 - rho) / 2 + sigma_Y sqrt(rho) z).
tail.py now integrates the factor by the trapezoid rule on the grid z = k h, from z = 9 downward
until the conditional probability times Phi(z), which bounds everything below, falls under 1e-7
of the sum. The step h is the smaller of 0.1 and half of sqrt((1 - rho) / rho), the width in z of
one device's conditional probability. The independent draws are made once and reused at every
grid point, and each grid point takes the conditional estimate of the independent rest. The
stated error adds the grid's own, the difference between the h and 2h grids, to that of the
draws. The same case now gives 2466 with a stated error of 0.027%, and halving h moves it by
0.002%. rho = 0 keeps its draws exactly, and rho = 1 its closed form.

Each method reads the 1 - 1e-9 quantile low because its one lognormal has too light a tail. In
the CI run's report, FW gives 15.7 pA for BL0 at 25 C where tail.py gives 26.7 pA, and 91.7 pA
for BL1 where tail.py gives 274 pA. The leakage figures of later steps come from tail.py only.

The FW validity bound is recomputed from the fitted m as sigma_Vt < (4 ln 10 / 10) m kT/q and
printed beside the paper's 30 mV and the 23.7 mV that its equation (4) gives at m = 1 and 25 C.
The report gives the bound for every role and temperature and says whether sigma_Y lies within it.
It gates nothing.

The report also compares each method with plain Monte Carlo of 10^6 columns of 128 devices at
sigma_Y = 0.9, with rho = 0 and 0.4.

Bitline slice
-------------

whetleak/decks/bitline_slice.sp holds two independent data columns of the macro, each of the 128
bitcells and 2 dummy cells that extract finds on a data column. The leaf cell subcircuits are
read from the macro's SPICE when the deck is written, so the deck simulates the kit's own cells.
Every column has its own supply and bitline sources at VDD, every word line has its own source at
0 V, and a .nodeset puts 0 on the BL side (Q) and VDD on the BR side (Q_bar) of every bitcell.

At each temperature of the corner, stepped inside the deck, an operating point gives the current
into BL0, BR0, BL1 and BR1 of each column, the supply current, and Q and Q_bar of every bitcell.
A bitcell with Q at or above VDD/2, or Q_bar at or below it, has flipped. Flipped cells are counted
and printed, and a sample with one is left out of every leakage figure. A dummy cell has no latch,
so there is nothing to read back in it.

With this data pattern the four bitlines are four populations, and each column gives one draw of
each:

.. list-table::
   :header-rows: 1

   * - Bitline
     - Off channels with Vds = VDD
     - Also on it
   * - BL0
     - 128 port-0 access devices
     - 2 dummy-cell stacks, 130 drain junctions
   * - BR0
     - none
     - 2 dummy-cell stacks, 130 junctions, 128 access devices with Vds near 0
   * - BL1
     - 128 port-1 access devices, 260 bitline dummies
     - 2 dummy-cell stacks, 390 junctions
   * - BR1
     - 260 bitline dummies
     - 2 dummy-cell stacks, 390 junctions, 128 access devices with Vds near 0

BL and BR are never pooled. An access device of a dummy cell sits in a stack with an off device
whose gate is on ground, so it is its own group and not an off access device.

At 25 C the deck then raises the word line of the first and the last row, one port at a time.
The read current of a cell is its bitline's current with the word line high less the same current
with every word line low. Both columns share the word lines, so each raised row gives one read
per column.

whetleak/decks/cell_read.sp holds 64 bitcells, each on its own supply and bitline sources and
storing 0 on its BL side. At each temperature of the corner, stepped inside the deck, it takes
the standby operating point, raises every port-0 word line, then every port-1 word line, and
takes each cell's BL0 and BL1 current less its standby value.
read_low_3sigma is the 0.00135 quantile of all cells of all samples at one temperature, the
order statistic of rank
ceil(0.00135 n). Its 95% interval is the pair of order statistics whose ranks are the 2.5% and
97.5% points of a binomial of n draws at 0.00135, plus one at the top. With 3,200 cells these are
ranks 1, 5 and 10. Where the lower rank is 0 the interval has no lower end below the least draw.

Slice sample k uses seed 8000 + k and cell_read sample k seed 8500 + k. CI runs 50 of each and
``whetleak run`` 200. The slice and cell_read samples are therefore different device draws, so
their read currents are compared by their means, within two combined standard errors. At nominal
models every cell is the same device, and there the slice's rows and cell_read must agree within
1%. The step also runs one slice and one cell_read on the nominal section, and the report gives
each bitline's mean over its nominal value as the mismatch factor.

The signoff bench ``whetleak bench slice`` builds the same slice from $SIGNOFF_NETLIST, includes
$SIGNOFF_HEADER, runs every temperature of the corner without reads, and prints flipped_cells,
the figure of the specification's retention row, and the four bitline currents of each column at
25 C.

Findings
--------

``whetleak findings`` judges the sums and writes one row per bitline and temperature. It reads
the fitted instances, predict's figures and the slice and cell_read results from build/, and
stops with a clear error when one is missing, unreadable, made by another deck or predicted from
another fit. Two errors are told apart, because they have different causes and sizes.

Approximation error is each method against the exact distribution of the same fitted per-device
model, the floor included. In the body (0.5, 0.9, 0.98 and 0.99865) the exact figure comes from
10^6 numpy columns with every device drawn (seed 4), and at 1 - 1e-9 from tail.py. A method holds
at a quantile where it lies within 5% of the exact figure. In this data pattern BR0 carries only
its floor and the two dummy-cell stacks.

Model error is the exact sum against the slice, for each bitline on its own. The quantiles to
judge are fixed before counting, as those of 0.5, 0.9, 0.95, 0.98 and 0.99 that have at least 5
draws expected above: 0.5, 0.9 and 0.95 with the 100 draws of CI, and up to 0.98 with the 400 of
the full run. At each, the slice draws above the model's quantile are counted. The model quantile
carries its own sampling error through 100 bootstrap replicates of the fitted instances (the same
resampling as tail.py, 5,000 columns each, seed 5). Each replicate's quantile has a chance of being
exceeded under the point model, and the count is judged against the 2.5% and 97.5% points of the
mixture of the binomials these chances give. With no spread this is the plain binomial range (86
to 114 for 200 draws at the median). A count above the range means the model reads low, and one
below means it reads high. A bootstrap interval of a slice percentile is not used, because it
cannot reach above the largest draw. The report also gives the smallest shift of the slice's
median, down and up, at which the count expected above the model's median leaves its range.
Neither error is a gate, and leak_3sigma and leak_6sigma come from tail.py whichever method held.

.. list-table::
   :header-rows: 1

   * - Column
     - Meaning
   * - n_access, n_dummy
     - leaking access devices and bitline dummies on the bitline
   * - leak_mean, leak_3sigma, leak_6sigma
     - exact mean, and the 0.99865 and 1 - 1e-9 quantiles from tail.py with the bootstrap
       interval
   * - read_low_3sigma
     - the 0.00135 quantile of every cell_read cell of the row's port at the row's temperature
   * - margin
     - read_low_3sigma over leak_6sigma of the port's BL row at the same temperature, with the
       interval from the far ends of both intervals
   * - junction_share
     - the floor over leak_mean, for the netlist as shipped
   * - held
     - per method, the quantiles where it lies within 5% of the exact figure
   * - model error
     - per judged quantile, the count above, its range and the verdict, and the median shift
       resolved
   * - fw_bound_mV
     - the Fenton-Wilkinson bound at the fitted m of each role on the bitline

Beside the rows, the report gives liberty_kit and liberty_own per leakage state and temperature
in nW: the kit Liberty's cell_leakage_power and the figure that our Liberty carries (see Leakage
Liberty below), with its standard error, its nominal and the array's share. The step reads them
from the figures of the macro step, so ``whetleak run`` runs the macro step first. On the figures
of a macro run with ``--ci``, which gives the deselected state alone, the report goes into
build/ only. Rows with the layout's junctions and bitline dummies stand in signoff/pending
(junctions:layout, layout:bitline_dummies). The step writes
reports/findings_MACRO_CORNER.txt, a CSV of the rows and a PNG of each method's CDF against the
slice's empirical CDF per bitline and temperature into build/findings/. The report ends with text
histograms of the slice draws against the counts the model expects.

Shared-model netlists
---------------------

The kit defines each FET as a subcircuit that holds its own binned model cards, so ngspice keeps a
copy of every card for every instance, about 1 MB each. ``whetleak extract`` therefore also writes
the macro on shared models, as two flat netlists in build/extract/MACRO/SECTION/: the periphery,
with the bitcell, replica and dummy cells left out as empty subcircuits of the same ports, and the
whole macro. Every kit FET instance becomes an M element on one top-level card of its device
kind and size. The writer reads the kit's subcircuit from the files that the library section
includes, at run time, and evaluates only what depends on the instance: the subcircuit's local
parameters (the sheet resistance 89.1 nf / w + 443.5 of nfet_01v8, nrd and nrs from w, and so on).
Expressions of the kit's global parameters stay as the kit writes them, for ngspice to evaluate.

The M element carries exactly the parameters of the kit's own M line, every one even where it is
0, and m for the instance's multiplier. mult keeps its place in the kit's sigma expression, as it
does on the kit's subcircuit. Nets are named as ngspice names them when it expands the
subcircuits (xbank0.xport_data0.bl_0), and a node named gnd inside any subcircuit is ground, as
it is in ngspice.

ngspice bins an instance by L and by W / NF (wnflag is 1 under the decks' hsa compatibility mode),
each times the option scale, and takes a bin limit as met within 1e-9 of it. An instance on the
edge of two bins (nfet_01v8 of W = 1.0 um) is held by both, and ngspice takes the first it finds.
Inside the kit's subcircuit that is the first card in the file, but among top-level cards it is
the last. The writer therefore bins each instance itself and copies the one card that the kit's
subcircuit would take. A size that no card holds, a device kind the section does not define, an
instance parameter the kit's subcircuit does not have, or a kit subcircuit holding anything but
one M line and its cards stops the writer with the instance's name.

With a seed, each instance draws its own value of every random term of the kit's device line
(the AGAUSS in delvto of nfet_01v8 and pfet_01v8) from numpy, in the order of the netlist. For
these two kinds that is the kit's whole mismatch model. The latch devices and special_nfet_01v8
vary tox, vth0, voff and nfactor inside their cards, which one shared card cannot give each
instance, so their shared form holds those terms at their mean and is nominal only. The array's
mismatch keeps coming from the slice and the cell decks.

In the whole macro every bitcell stores its data pattern's value through 1 kOhm from each latch
node to its rail (Q to ground and Q_bar to VDD for a cell storing 0), because an operating point
with no guidance leaves every cell at its metastable point and a .nodeset per cell costs setup
time that grows about quadratically with the count.

Equivalence
~~~~~~~~~~~

``whetleak equivalence`` simulates blocks of the macro's own subcircuits on the kit's subcircuits
and on shared models (whetleak/decks/shared_blocks.sp): control_logic_rw selected for a read with
its clock low, one column of port 0 (precharge_0, column_mux, the sense amplifier and the write
driver) precharged with its sense amplifier and write driver off, one flip-flop, one word line
driver row driving its word line, and one dp cell written to 0 through port 0. Each block has its
own supply. An operating point at 25 C with gmin 1e-18 is taken at the nominal sections tt, ss
and ff, and every node voltage, every device's internal node and every source current must agree
within 0.1% of the larger value, or within ngspice's vntol (1 uV) and the decks' abstol (1e-18 A)
where those are larger. The blocks hold 38 device lines with m above 1. The macro has no nf above
1, so the writer's test macro carries one (tests/cases/shared_macro.spice).

The mismatch draw compares 1,000 instances each of nfet_01v8 0.74/0.15 and pfet_01v8 0.55/0.15 at
Vgs = 0 and \|Vds\| = VDD, 25 C, section tt_mm, in four decks of 250 per form. The kit's
subcircuits draw by ngspice seeds 9101 to 9104 and the shared form by numpy seeds 9201 to 9204.
The mean and the sigma of ln(I) must each agree within 3.5 standard errors of the difference. A
third run sets each kit instance's own drawn delvto, read back from the kit's deck, on the shared
form, and every instance's source current must then agree within 0.1%. That run shows that delvto
is all the kit varies in these two kinds. A run in which the kit's mismatch does not act judges
nothing and fails.

The step writes reports/shared_equivalence_MACRO.txt and fails when a block or a draw misses.

Operating points of the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``whetleak benchmark`` times the parse and operating point of the periphery and of the whole
macro on shared models, and of the periphery on the kit's subcircuits, one run at a time, at tt,
25 C, nominal, with every input tied and both ports deselected. The deck
(whetleak/decks/macro_op.sp) takes gmin stepping first (option noopiter), because Newton from the
zero start does not converge on the periphery, whose bitlines meet only off devices. Each part runs
with KLU as the linear solver, and the shared forms run again with ngspice's default SPARSE,
which spent most of the whole macro's analysis factoring its matrix. The flip-flops
are not clocked, so each is held at its tied input through 1 kOhm from its output to that rail,
as a clock edge would leave it, and every output is read back. In a trial of the same deck
without that hold, the periphery's operating point left all 55 flip-flops at 0.886 V and drew
4.3 mA. The sense amplifiers are left to the operating point, which picks one of their two states
in port 1 from its own guess (case J1 of the plan's design review), so the whole macro's supply
current here is not its standby leakage. The run time, ngspice's own parse and analysis
times, the peak memory (ngspice's VmHWM, read every 0.1 s while it runs) and the supply current
go into reports/shared_models.txt. The benchmark is not run in CI, but tests/test_benchmark.py
runs the first macro's periphery in both forms and requires the same supply current within 0.1%
and every flip-flop at a rail.

Standby leakage of the macro
----------------------------

A macro's standby leakage in one state is built from its parts: the periphery on shared models
with each bitline loaded by a table of its own column, plus every leaf cell's instance count
times its mean supply current. ``whetleak macro`` runs them and checks the sum against the whole
macro and against a column of real cells. The report is
reports/macro_leakage_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt.

The states are those of the Liberty:

.. list-table::
   :header-rows: 1

   * - State
     - csb0
     - csb1
   * - deselected
     - 1
     - 1
   * - port 0 selected
     - 0
     - 1
   * - port 1 selected
     - 1
     - 0

web0 is held high and every other input low. The clock rises once at 1 ns and stays high, so
every flip-flop takes its input and no word line is on. The delay chain inverts the replica
bitline, so p_en_bar = NAND(gated_clk_buf, rbl_bl_delay) keeps the precharge off in a selected port
too while its replica bitline is high, and the selected port's bitlines settle as well.
A selected port with the clock low would hold a word line on, which is a read in progress rather
than standby.

Bitline tables
~~~~~~~~~~~~~~

extract writes the periphery on shared models, and for each data pattern the whole macro and the
periphery with the first data column's 130 leaf cells kept (the column run).
Only the periphery has its supplies split. Each control block is on a net of its own, and so is
each bit: its sense amplifier, the precharges of the two columns that its column mux reaches, and
port 0's write driver on the same BL and BR nets. Each net is fed through a 0 V source whose
current is that group's share, and the rest of the periphery through one more (vrest), so the
groups and the rest summed are a second reading of the supply's own source. extract finds each
bit by the devices that join a sense amplifier to its columns; a column that two sense
amplifiers reach, or a sense amplifier that reaches none, stops it (case K2 of the plan's design
review: one sense amplifier serves two columns, and a block per column would count it twice).

Every bitline net that the periphery meets gets a table element (260 nets on the first macro,
the 4 replica bitlines among them). Its current comes from whetleak/decks/bitline_roles.sp, a
nominal run of one device per table role at the corner's nominal section, with the bitline swept
from 0 V in 5 mV steps to 0.1 V and in 10 mV steps above to VDD:

.. list-table::
   :header-rows: 1

   * - Table role
     - Device in the run
   * - access, 0 V inside
     - access device, gate and inner node at 0 V (a bitcell storing 0 on that side, every
       replica cell's Q)
   * - access, VDD inside
     - access device with its inner node at VDD (a bitcell storing 1 on that side, the replica
       cell's BR devices)
   * - bitline dummy
     - 0.21/0.08 device with gate and source at 0 V
   * - dummy stack
     - an access device over an off device of the same size

Each role's current into its bitline terminal, junction included, is multiplied by the role's
count on the net and summed, so the floor is carried. A role that sinks to ground has I(0) = 0
from its own run. An access device with VDD inside sources current into a bitline near 0 V, and
its table keeps that value. The same run steps the bitline from VDD to VDD/2 in 1 ns, and each role's
charge over that swing gives its capacitance, 66 aF for every role of the first macro, which the
element carries beside its current. The role of an access device comes from its inner node:
ground, the supply, a node tied to a rail by a device that is always on, or a latch node whose
level the data pattern sets. The patterns are every bitcell storing 0, every bitcell storing 1,
and a random pattern from numpy seed 8690 in the flat netlist's order; replica and dummy cells
keep their own state.

Settling from precharge
~~~~~~~~~~~~~~~~~~~~~~~

whetleak/decks/periphery.sp holds every table net and both latch nodes of every sense amplifier
through a switch (1 kOhm on, 1e20 Ohm off) until 1 us, at VDD or, for the nodes that a start
sets low, at VDD/2 (see Held states), and the transient continues from there. Its length is 30 ms at 25 C, ten times shorter for every 40 C hotter, and its largest
step is that length over 200. The periphery and column runs integrate by Gear's method, because
the trapezoidal rule rang in the supply current through the hold. The whole macro stopped on a
time step too small just after the clock edge under Gear's method, so it keeps the trapezoidal
rule. The settling time is the time after the release from which the supply current stays
within 1% of its final value, interpolated between time points. A run whose supply still moves in the second half
of its transient is void. The periphery and column runs are then refined by an operating point
with a nodeset on every node from the transient's end, by direct Newton, which must keep the
supply within 1% and every bitline, latch node and read-back node within 5 mV. The whole macro
reads the transient's end, because its operating point from those nodesets had not finished
after seven minutes.

Every run reads back each flip-flop (its output must equal its input's level), each port's
p_en_bar (high where the port is deselected) and wl_en (low), beyond 90% or within 10% of VDD.
A run that reads back another state is void. Each sense amplifier's latch reads BL low or BR
low by its lower node. Nodes closer than 10% of VDD decide no state and void the run. Both
nodes above 90% of VDD read both high, which is where the column mux cuts port 0's sense
amplifiers off from their bitlines. The replica bitlines and the latch states are reported and
compared between parts and whole.

Held states
~~~~~~~~~~~

A port-1 sense amplifier holds either latch state in standby whatever its bitlines, so which
state a macro is in depends on what its last cycle left, not on a race from precharge. Columns
near balance also made that race depend on the solver's precision, so parts, column run and
whole macro disagreed on the random pattern at 25 C. A designer signs off with the state that
the macro can reach and that draws most, so no race is run:

- Every point runs twice, nominal and in each macro sample under mismatch: every sense amplifier
  started BL low, then every one started BR low. A start holds the side's bitline of both columns
  that the sense amplifier reads, and its own latch node on that side, at VDD/2 until the
  release; every other held node starts from VDD. Every latch is read back at the end.
- Per bit, the figure takes the held state whose bit group draws more. A start that does not
  hold falls to the other state and counts as that state, once. A latch that reads both high
  in a run has no start of its own. The rest of the periphery (its supply less every bit group)
  takes the larger of its two readings. The report gives beside the figure the same sum with
  each bit in its other held state, per port the bits whose each start held, and the mean bit
  current of each state.
- A third run steers every latch into its chosen state: where the starts reached two states,
  with the start that reached the chosen one; where they reached one, with that state's own
  start, or none for a state that is neither side (design review V8). Its total must lie
  within 1% of the combined figure, every bit's current within 2%, every settled bitline within
  5 mV, and every latch must read its chosen state. At nominal this runs at every point; under mismatch for the
  first sample of each point. A miss fails the step.
- The whole macro and the column run start from the same steered state, so that the check
  against real cells is made in the state that the figure takes (case T3 of the plan's design
  review).
- In the full run every steered run above 25 C is run again with a transient step of 1e-7 s
  (ngspice's first step is min(tstop / 100, tstep) / 10, so 10 ns) and trtol 0.7, a tenth of
  ngspice's default. No latch may change (cases L1 and T4), or the step fails. Where a corner
  whose reruns change a latch is listed under its row of signoff/pending (config.RERUN_LEFT_OUT,
  empty today), the change is listed instead, and once every rerun holds while that row stands,
  the step fails so that the row is removed.

A start at VDD/2 feeds its held nodes from a source of its own, so no run has a precharged
figure any more, and the report gives none.

A start from VDD/2 can settle more slowly than the race from VDD did, because a bitline whose
precharge is off charges back only through leakage. A periphery run whose supply still moves in
the second half of its transient, or that leaves a latch inside the 10% margin, is therefore
made once more with its transient and its largest step 4 times longer, and its figures stand
for the first run's. In that longer run a latch still inside the margin, after the transient
settled and the operating point kept every latch node within 5 mV, is a settled state between
its sides and reads between; it counts as a state of its own in the combination. A second
failure fails the step. The report lists every run made again with the first run's failure.

Leaf cells
~~~~~~~~~~

whetleak/decks/cell_standby.sp holds 20 instances of each leaf cell kind in each stored state
(the bitcell storing 0 and storing 1, the replica and the dummy), each on its own supply and
bitline sources at VDD with the word lines low, its data set by .nodeset and read back, at every
temperature of the corner. One deck is one sample on the corner's mismatch section (seeds
8700 + k, 10 in CI and 50 otherwise), and one more runs at nominal. The dummy cell has no device
on its supply and must draw exactly nothing. A cell's mean is over every instance of every
sample. The parts' sum uses that mean; the check against the whole macro uses the nominal run.

Checks
~~~~~~

.. list-table::
   :header-rows: 1

   * - Check
     - Second simulation
     - Bound
   * - held states
     - the periphery with tables steered into every chosen state
     - total within 1% of the combined figure, every bit within 2%, every settled bitline within
       5 mV, every latch in its chosen state
   * - whole macro
     - the whole macro on shared models, each cell storing its pattern's value, clocked,
       steered and settled the same way
     - total within 5% of the parts' nominal combined figure, every table net within 20 mV of
       the steered parts run, every sense amplifier read in both and in the same state
   * - settling
     - the column run at 25 C
     - supply settling time and each of the column's four bitlines' within 20%
   * - time step
     - the same run with the largest step halved (400 steps)
     - settling time within 5%
   * - 100 C
     - the column run, where ngspice finds no solution for the whole macro
     - as the whole macro, against the periphery with tables plus the column's own cells

CI runs the deselected state at 25 C with every cell storing 1, both starts, the steered run,
the whole macro, the column run and the half-step run, and 10 cell_standby decks. That pattern
is the Liberty's largest, and in it port 1's sense amplifiers carry 63.6 of the periphery's
106.8 uA, so the checks see their share. The step's pool runs the whole macro as soon as the
two nominal starts have chosen its state, beside every other run. ``whetleak macro`` and ``whetleak run`` run
every state and pattern at 25 and 100 C, with the whole macro for every pattern and the
half-step rerun every cell storing 1 in every state. The column run goes for every pattern in
every state at 100 C, and deselected at 25 C for the settling check. It stands in for the whole
macro only above 25 C and only where ngspice reported that it found no solution. A killed run,
a deck error or a void run of the whole macro is a miss. With every latch steered into its held
state, the random pattern at 25 C meets the whole macro and the column run; it missed them while
the race from precharge set the state (case Q9 of the design review). A pattern left out under a
row of signoff/pending is excused only while it misses, and the step fails once it meets every
check while its row still stands. At 0 C the settling transient covered 37 us of its 127 ms in 200 s of one
core, so 0 C stands in signoff/pending. Port 1 selected at 25 C reaches no settled state. The precharge of a selected
port follows its replica bitline through the inverting delay chain, and port 1's replica bitline
leaks from 1.79 V to 0.884 V in 3.29 ms, where the chain fires and the precharge pulses on. That
point stands in signoff/pending as well.

Under mismatch
~~~~~~~~~~~~~~

A macro sample k (seed 8800 + k) is one draw of every column and one draw of the periphery:

- Each bitline's table, the replica bitlines' included, is its own column. A numpy generator
  seeded 8800 + k walks the nets in sorted order and draws each net's access devices, bitline
  dummies and dummy stacks, with replacement, from the instances that ``whetleak fit`` fitted for
  their roles. Each family is drawn by its total count on the net, so every pattern of one sample
  has the same devices, and only the split between access devices with 0 V and with VDD inside
  follows the pattern.
- Each drawn device is evaluated by the fitted law on the table's voltages. An access device or a
  dummy with 0 V inside sees Vgs = 0 and Vds = V and carries its channel, the floor J(V) and the
  substrate share. An access device with VDD inside has the bitline for its source, so it sees
  Vgs = -V and Vds = VDD - V, and sources its channel into the bitline beside the junction J(V).
  Below the fit's least Vds (0.05 V) D is carried on linearly from its two lowest grid points
  and J falls to 0 at 0 V as (1 - exp(-V / vT)). A dummy stack has no law of its own, so a drawn
  stack takes one fitted stack's current at VDD and the nominal stack's shape over the voltages.
  Each table keeps its nominal capacitance.
- The periphery is written on shared models on the mismatch section (tt_mm) with every
  instance's delvto drawn from the kit's own sigma expression by numpy seed 8800 + k. The deck
  reads the tt_mm library with the same ngspice seed. special_nfet_01v8, which the kit varies in
  its cards, stays nominal (case K5 of the plan's design review).
- Each sample runs in both starts, and its total is its held combination (see Held states)
  plus cell_standby's mean, times VDD. The report gives per state, pattern and temperature the
  mean, its standard error over the samples, the mean with every bit in its other held state,
  the median, the smallest and largest sample, the nominal figure and the mean over nominal, the
  control blocks' share, per port the bits whose each start held with the mean bit current of
  each state, and the settled voltages of each bitline kind over its nets and samples.

CI runs 2 samples, deselected with every cell storing 1 at 25 C, in both starts, and the steered
run of the first (case T1 of the plan's design review), 5 runs as the 5 samples of the race
before them. ``whetleak macro`` and ``whetleak run`` run 20 for every state and pattern at 25
and 100 C. In the CI sample of ``whetleak macro --ci --jobs 7`` the deselected macro gave
564.50 uW (standard error 10.91 uW) against 192.30 uW at nominal, and 26.30 uW with every bit in
its other held state. Under mismatch port 0's sense amplifiers held the BR-low state in 26 of
their 64 bit draws (35.8 nA a bit on average), which no nominal start reaches: there both
starts read both high.

The full run of 10 samples (``whetleak macro --jobs 8 --slices 50 --reads 50 --samples 10``,
reports/macro_leakage_sky130_sram_1kbyte_1rw1r_32x256_8_tt.txt) gave the deselected macro with
every cell storing 1 526.78 uW (standard error 13.16 uW) at 25 C and 383.55 uW (25.63 uW) at
100 C, against 192.30 and 112.14 uW at nominal. Every steered run met its combination, every
whole-macro and column check met in the steered states, the random pattern at 25 C among them,
and no L1 rerun changed a latch.

Two checks against the slice fail the step when missed:

- The drawn tables against the slice. The slice deck also holds every bitline at 1.35 V and at
  0.9 V (between the lowest and highest settled bitlines of the nominal run) at 25 and 100 C.
  For each slice bitline (BL0, BR0, BL1, BR1) we take the macro's nets of the same makeup with
  every cell storing 0, one drawn table each in every sample, and compare the mean and sigma of
  ln(I) at VDD, 1.35 V and 0.9 V with the slice's. The bound is 3.5 standard errors of the
  difference. The drawn side's errors are the spread of the same figures over 100 bootstrap
  replicates that redraw the fitted instances before drawing the columns, because the fitted
  pool's own sampling (about 3% in a device's mean from 1,000 instances) is several times the
  spread of the mean of 320 columns. A real column inside the periphery cannot make this check,
  because the precharge devices' own mismatch spreads the settled voltage more than the column
  does (case J5 of the design review).
- The array's mismatch factor (case 3.5 of the design review). One data column with its
  bitlines at VDD, its four drawn tables' mean plus its cells' cell_standby mean, over its
  nominal tables plus the cells' nominal, must lie within 10% of the slice's supply and bitline
  current over its nominal run, at 25 C. The report gives 100 C beside it, not gated.

In the CI sample every drawn-table check met, the largest shift being 1.10 standard errors (BR0
at VDD), and the factor was 1.6784 against the slice's 1.6714 (+0.42%).

Leakage Liberty
---------------

Pin capacitance
~~~~~~~~~~~~~~~

``whetleak pins`` measures every input pin of the port list at each temperature of the macro
step (25 and 100 C) with whetleak/decks/pin_capacitance.sp. The circuit is the periphery on
shared models at the corner's nominal section, each bitline a table of its column's current with
every cell storing 1, and every input pin on a voltage source of its own with a current-controlled
integrator beside it, whose voltage is the charge through the source in femtocoulombs. The pins
start in the deselected state, the selects and the write enable high and every other input low,
and the clocks pulse once so that every flip-flop holds its input's level. Then each pin in turn
leaves its level and returns, the clocks last, each edge 100 ps long in a 2 ns window of its own,
so the charge in a window is that pin's alone. The capacitance is that charge over the pin's
swing in the window, on the rising and on the falling edge. The transient keeps ngspice's own
reltol of 1e-3: against 1e-4 it moved din0[0] by 0.02%.

The step fails when a pin of the port list is not measured once, an edge's charge has the wrong
sign, a swing is under 99% of VDD, rise and fall differ by more than 2% of their mean, or a
flip-flop reads back another level before the first window or at the end. A second simulation
ramps din0[0] alone with every other input static, and the windows' figures for din0[0] must lie
within 1% of it. The kit's SPICE of the macro carries no wires and, on most devices, no junction
areas, so the figure is the charge of the gates (and the few junctions given) that each pin
drives, at one edge rate.

In the committed report of ``whetleak pins`` every check met at both temperatures. The data,
address and write-mask pins gave 4.787 fF rising and 4.742 fF falling at 25 C (4.987 and
4.952 fF at 100 C), the selects and the write enable 4.742 and 4.772 fF (4.951 and 4.961 fF),
and the clocks 1.842 fF on both edges (1.908 fF). The widest rise against fall was 0.94%, and
din0[0] ramped alone agreed with the windows' run within 0.001%. The windows' deck took 291 s of
one core at 25 C and 347 s at 100 C.

Writing the library
~~~~~~~~~~~~~~~~~~~

``whetleak liberty`` writes one Liberty for each temperature of the macro step, named as the kit
names its macro libraries (sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C.lib and _100C.lib), into
liberty/. It reads the figures that ``whetleak macro`` writes beside its report. The macro step
deletes them when it starts and writes them only when every check met, so a step that missed
leaves none behind and the Liberty is never made from an earlier run. The units are the kit's
(1 ns, 1 V, 1 mA, 1 pF, 1 mW).

The macro has three leakage states, named by its selects: deselected (``csb0 & csb1``), port 0
selected (``!csb0 & csb1``) and port 1 selected (``csb0 & !csb1``). A Liberty cannot name the
stored data, so each state's value is the largest mean under mismatch over the data patterns that
the macro step counts (a pattern left out under a row of signoff/pending is not counted, see
Checks above), each sense amplifier in the held state that draws more, and every one of them
must have been sampled under mismatch. Each sample's total is summed again from its parts, the
supply current of the held combination plus cell_standby's mean times VDD, and must equal the
macro
step's total within a relative 1e-9; so must the nominal. cell_leakage_power is the deselected
value. Each leakage_power group carries its ``when`` and a comment with the pattern, the number
of samples, the standard error, the nominal and the array's share (its bitline tables at their
settled voltages and its cells). A state that the macro step leaves out, or did not sample, is
left out of the library and named in a comment at its head with its row of signoff/pending.

The area is the LEF's SIZE in um2. The supplies are pg_pin groups with a voltage_map each, and
every signal pin of the macro's SPICE port list is a pin with the LEF's direction, related to the
supplies. Buses are bus groups of a type of their width, the clocks are marked ``clock``, and each
input carries rise_capacitance, fall_capacitance and their mean as capacitance from ``whetleak
pins`` at the library's temperature. The cell is dont_use and dont_touch and has no function and
no timing arcs. Before a library is written, liberty-parser reads its text back, and the library
and cell name, the area, cell_leakage_power, every state's value, every pin's direction and every
input's capacitance must equal what was meant within a relative 1e-5. A library that reads back
otherwise is not written.

sta/read_libs.tcl reads every Liberty in liberty/ in OpenSTA, first all together so that two
files of one library name are caught, then each in a session of its own: it links
tests/cases/sta_macro_top.v, sets each state's selects by case analysis and prints the macro's
leakage from report_power. Any warning or error of OpenSTA ends the script with an error. A
session of its own is needed because with two libraries that define the same cell link_design
binds the cell of the first one read while report_power takes the leakage of the last.
tests/test_readers.py runs the script and compares each state's leakage with the figure under
mismatch of the macro report's LARGEST PATTERN section, within 1%. Where a state is left out,
OpenSTA blends the carried states by the inputs' default duty, and the test prints that blend as
a warning instead of comparing it. yosys/map.ys reads a written Liberty with the kit's
sky130_fd_sc_hd library in Yosys, with any warning an error, maps tests/cases/yosys_macro_glue.v
(the macro with a register and some logic around it), and the test requires one instance of the
macro in the mapped design with the LEF's area.

The committed libraries were written by ``whetleak liberty`` from the committed macro report,
whose run (``whetleak macro --jobs 8 --slices 50 --reads 50 --samples 10``) takes 10 samples
under mismatch, each in both starts with every bit in the held state that draws more, so each
value carries a standard error of 2.5 to 6.7% (20 is the default). The table gives their
values, every one the pattern with every cell storing 1, and the figure that OpenSTA's
report_power gave for the same state in sta/read_libs.tcl. The kit's Liberty gives 9.516 uW in
every state.

.. list-table::
   :header-rows: 1

   * - State
     - T (C)
     - Ours (uW)
     - Standard error (uW)
     - Nominal (uW)
     - Array's share
     - OpenSTA (uW)
   * - deselected
     - 25
     - 526.7796
     - 13.1640
     - 192.2960
     - 0.0018%
     - 526.780
   * - port 0 selected
     - 25
     - 526.7779
     - 13.1640
     - 192.2942
     - 0.0018%
     - 526.778
   * - deselected
     - 100
     - 383.5495
     - 25.6257
     - 112.1359
     - 0.145%
     - 383.549
   * - port 0 selected
     - 100
     - 383.4533
     - 25.6324
     - 112.0338
     - 0.145%
     - 383.453

Port 1 selected is in neither library, and OpenSTA gives its blend of the two carried states
there (526.780 uW at 25 C, 383.525 uW at 100 C). Our value, the figure of the kit's SPICE
netlist, is 55.4 times the kit's at 25 C and 40.3 times at 100 C. Nearly all of it is drawn in
the periphery by port 1's sense amplifiers and control block (at nominal with every cell storing
1 at 25 C, 63.65 and 42.73 uA of 106.83 uA), not by the array. The current flows because port
1's floating data bitlines and its replica bitline settle low enough to leave the sense
amplifiers' output inverters and the delay chain's first stage half on. The kit's layout has
drawn junctions and one bitline dummy per cell, which raise those levels, so the macro as laid out
leaks markedly less and this figure is not its standby.

Yosys mapped the glue design with each library and gave the macro 190712.55 um2, the LEF's area,
of 191439.50 um2 in all.

Checks
------

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Bound
   * - fit_error_ratio
     - worst \|fitted - direct\| at the check points, over 5% of the direct current or 1 pA,
       whichever is larger
     - 1, the specification's
   * - leak_bias_error_pct
     - worst relative error of the fitted channel current and of the fitted floor at Vgs = 0,
       Vds = VDD
     - 5%, the specification's
   * - own_error_ratio
     - as fit_error_ratio but with 2 fA in place of 1 pA, over the check points and the leakage
       bias
     - 1, ours

A check point lies halfway between grid points in Vgs and in Vds, in weak inversion at both
neighbouring grid Vds, including the last interval of each axis. ``whetleak fit`` judges the fit
samples and the holdout samples by all three and fails when one misses. signoff judges all three
on its own samples (seeds 1 to 20), the third as a spec row of our own configuration. Its device
bench extracts the roles from $SIGNOFF_NETLIST, includes $SIGNOFF_HEADER, steps 0, 25 and 100 C
inside one deck, and prints the worst over roles and temperatures.

Budgets
-------

CI must end within 60 minutes on two cores, and we hold it to 40 minutes on our host so that a
host 1.6 times slower still ends within the hour. The table gives two
clean-clone CI runs side by side on one host, each pinned to two cores of its own (taskset, an
empty HOME, CI=true, each clone in its own Python environment): commit 1e5db5e before and
commit 8a7607c after. The host runs the sweep deck of 1e5db5e alone in 9.1 s, against 11.7 s on
the host where CI took 4393 s. Times are each step's own print, in seconds of wall time.

.. list-table::
   :header-rows: 1

   * - Part
     - 1e5db5e (s)
     - 8a7607c (s)
   * - pip install
     - 6
     - 7
   * - ``whetleak extract``
     - 3.5
     - 3.5
   * - ``whetleak equivalence`` (6 block decks, 24 mismatch-draw decks)
     - 54.2
     - 53.9
   * - ``whetleak sweep`` (70 decks)
     - 334.4
     - 174.4
   * - ``whetleak fit``
     - 4.3
     - 3.1
   * - ``whetleak predict``
     - 42.7
     - 43.5
   * - ``whetleak slice`` (102 decks)
     - 809.4
     - 367.1
   * - ``whetleak findings``
     - 64.8
     - 67.4
   * - ``whetleak macro --ci``
     - 476.6
     - 394.5
   * - pytest (376 and 394 tests)
     - 304.6
     - 289.7
   * - signoff (spec, faults)
     - 222 (166, 56)
     - 147 (88, 59)
   * - the README's test command and signoff
     - 2323
     - 1551

The changes, each leaving every figure of the committed reports as it was (doc/design_review.rst,
N1 to N6):

- Figures are read from binary raw files rather than printed by a ``let`` and an ``echo`` each,
  which took about half of a sweep deck's time.
- The decks of the bitcell's latch devices skip ngspice's model check, which it repeats at every
  analysis and which took about 60% of a slice deck's analysis time. The other decks keep it,
  because the kit's nfet_01v8 and pfet_01v8 give other figures at ff without it. The sweep,
  slice, cell_read and cell_standby decks also use KLU.
- The column run's refining operating point starts from every node of its real cells as well,
  which cut it from 45 Newton iterations to 9.
- The macro step runs cell_standby in the pool of its standby runs, and every pool hands out its
  longest runs first.

In the after run a slice deck took 10.0 s of one core on average, a cell_read deck 4.3 s and a
cell_standby deck 4.1 s. In the macro step the whole macro took 388 s on one core while the
parts (108 s), their 400-step rerun (143 s), the column run (89 s) and the 11 cell_standby decks
shared the other. reports/benchmarks.txt gives every kind of deck alone on an idle core, and
the kit's library takes about 3.5 s of each kit deck's parse.

The repairs of the macro's checks (Q1 to Q9 of the design review) were measured in one
clean-clone CI run of commit 6460388 on cores 0 and 1. The README's test command took 1753 s and
signoff 369 s, 2122 s in all. Against 8a7607c, extract took 9.4 s (it writes the whole macro and
the column run for each pattern), ``whetleak macro --ci`` 461.6 s with every cell storing 1,
pytest 375 s for 417 tests, and signoff's faults 264 s, of which the new fault
sense_amplifiers_seeded runs the periphery with tables once more. The host was slower in that
run than in the table above. A slice deck alone on an idle core took 11.8 to 12.7 s beside it,
against 8.8 s in reports/benchmarks.txt, and the steps whose decks this work did not change
took 16 to 42% longer (equivalence 76.8 s, sweep 222.6 s, predict 50.4 s, slice 457.1 s,
findings 86.0 s).

The macro samples under mismatch (cases J5 and S1 to S7 of the design review) were measured in
one clean-clone CI run of commit 98c5e66 on cores 0 and 1, while a run of ``whetleak macro`` kept
the other six cores busy, so every step ran slower than alone. The README's test command took
2378 s and signoff 362 s, 2740 s in all. Against the run of 6460388 above, ``whetleak slice``
took 534.2 s (the slice deck holds every bitline at 1.35 and 0.9 V at 25 and 100 C, 14.6 s
against 11.0 s for one deck alone in a probe), ``whetleak macro --ci`` 924.9 s (5 macro samples
of about 105 s of one core each, and the nominal parts with every cell storing 0), pytest 439 s
for 470 tests, and signoff's faults 246 s for 11 faults. A second clean-clone run, of commit
1930a2e with the host otherwise idle, took 1824 s for the README's test command and 315 s for
signoff, 2139 s in all (slice 416.2 s, ``whetleak macro --ci`` 664.3 s, pytest 342 s, signoff's
faults 221 s), under the 40 minutes that we hold CI to on our host.

The leakage Liberty (W1 to W10 of the design review) was measured in two clean-clone CI runs on
cores 0 and 1 of a slower host, with the other cores idle. Commit f056743 took 2170 s for the
README's test command (slice 475.6 s, ``whetleak macro --ci`` 845.2 s, findings 86.0 s, pytest
393 s on one core for 536 tests) and 436 s for signoff (spec 119 s, faults 316 s for 14 faults),
2606 s in all, over our 40 minutes. Commit e0e4715 keys a standby run by its netlist's content
and runs pytest on both cores. It took 2056 s for the README's test command and 302 s for
signoff, 2358 s in all, on a host slower again (slice 506.6 s, ``whetleak macro --ci`` 851.5 s,
findings 80.5 s, pytest 220 s, signoff's faults 184 s).

The held states (T1, T3, T4 and V1 to V6 of the design review) were measured in one
clean-clone CI run of commit 1b4c863 on cores 0 and 1, while a full run of ``whetleak macro``
kept the other six cores busy. The README's test command took 1910 s and signoff 275 s, 2185 s
in all (slice 483.1 s, ``whetleak macro --ci`` 743.6 s, findings 93.3 s, pytest 228 s for 545
tests, signoff's faults 154 s for 16 faults). In its macro step the whole macro took 460.9 s of
one core, the three nominal parts runs (both starts and the steered run) 284.8 s, the half-step
run 111.0 s, the column run 100.7 s, and the five runs of the two macro samples (both starts of
each and the steered run of the first) 408.9 s, against five race runs of about 105 s each
before. A second clean-clone run, of commit 943c891 with the host otherwise idle, took 1618 s
for the README's test command (slice 437.5 s, ``whetleak macro --ci`` 584.6 s, pytest 169 s for
548 tests) and 260 s for signoff (faults 152 s), 1878 s in all.

One sweep deck (fit seed 1001, tt) took 7.42 s alone without stacks and 7.90 s with its 5
dummy-cell stacks, the mean of three runs each on an idle machine of an earlier host, 6.5% more.

Rules for the parts to come
---------------------------

These rules came out of the second review of the plan. Each part stands in signoff/pending until
it is built.

- Each leakage state of the Liberty gets its own macro deck, with the select registers and the cell
  data set by .nodeset or clocked in, and read back. A run whose state is wrong is void.
