* whetleak cell read {macro} {corner} sample {sample}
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

.control
{control}
.endc
.end
