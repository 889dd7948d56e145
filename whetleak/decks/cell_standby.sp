* whetleak cell standby {macro} {corner} sample {sample}
{models}
.option gmin={gmin} abstol=1e-18 reltol=1e-4 klu

* LEAF CELLS OF THE MACRO
{cells}

* WORD LINES
vwl0 wl0 0 0
vwl1 wl1 0 0

* CELLS
* Each cell has its own supply and bitline sources.
{instances}

* STORED DATA
{nodesets}

* The latch devices' figures are the same to the last digit without ngspice's model check,
* which it repeats at every analysis.
.control
set ng_nomodcheck
{control}
.endc
.end
