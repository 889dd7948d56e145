* whetleak bitline slice {macro} {corner} sample {sample}
{models}
.option gmin={gmin} abstol=1e-18 reltol=1e-4 klu

* LEAF CELLS OF THE MACRO
{cells}

* SUPPLY AND BITLINES
{sources}

* WORD LINES
{wordlines}

* COLUMNS
{instances}

* STORED DATA
{nodesets}
{extra}
* The latch devices' figures are the same to the last digit without ngspice's model check,
* which it repeats at every analysis.
.control
set ng_nomodcheck
{control}
.endc
.end
