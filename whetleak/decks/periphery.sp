* whetleak standby {macro} {part}, {state}, {pattern}, {temp:g} C, {kind}
{models}
.option gmin={gmin} abstol=1e-18 reltol=1e-4
.option klu method={method} {solver}
.temp {temp:g}

* CIRCUIT
.include "{netlist}"

* SUPPLIES
{supplies}

* INPUTS
{inputs}

* BITLINE TABLES
{tables}

* PRECHARGED START
* Each bitline and sense amplifier latch node is held at VDD through a switch until the
* release; 1e20 Ohm off passes 2e-20 A, far below any bitline's leakage.
vhold hold 0 {hold}
.model precharged sw vt={half:g} vh=0 ron=1e3 roff=1e20
{holds}
{extra}
{saved}

.control
{analysis}
set filetype=binary
write {raw}
.endc
.end
