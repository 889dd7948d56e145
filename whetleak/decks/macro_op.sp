* whetleak macro operating point {macro} {part} {form} {solver}
{models}
.option gmin={gmin} abstol=1e-18 reltol=1e-4
* Newton from the zero start does not converge on the periphery, whose bitlines meet only off
* devices, so gmin stepping goes first.
.option noopiter {solver}
.temp {temp}

{circuit}

* SUPPLIES
{supplies}

* INPUTS, BOTH PORTS DESELECTED
{inputs}

.control
echo "netlist parsed"
op
{control}
rusage all
.endc
.end
