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
.control
{control}
.endc
.end
