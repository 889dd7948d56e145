* whetleak pin capacitance {macro} {corner}, {what}, {temp:g} C
{models}
.option gmin={gmin} abstol={abstol} reltol={reltol}
* Newton from the nodesets first. With gmin stepping first (noopiter), the deck at 100 C
* failed it on the periphery whose bits have supplies of their own (design review V6).
.option klu method=gear
.temp {temp:g}

* CIRCUIT
.include "{netlist}"

* SUPPLIES
{supplies}

* INPUTS
{inputs}

* CHARGE INTEGRATORS
* Each pin's source current is integrated in the run, into 1 fF, so that its charge takes the
* same integration formula as the gates it feeds. Integrated afterwards by the trapezoidal rule
* from the saved currents, under Gear's variable steps, the fall of one flip-flop input read
* from 4.62 to 4.73 fF from pin to pin.
{charges}

* BITLINE TABLES
{tables}

* PRECHARGED START
* The bitlines and sense amplifier latch nodes start from VDD. Without these nodesets the
* operating point's dynamic gmin stepping failed and ngspice went on to true gmin stepping,
* which a run takes for non-convergence.
{nodesets}

{saved}

.control
tran {step:g} {stop:g} 0 {largest:g}
set filetype=binary
write {raw}
.endc
.end
