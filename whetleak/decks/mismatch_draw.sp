* whetleak shared-model mismatch draw {macro} {section} {form} seed {seed}
{models}
.option gmin={gmin} abstol=1e-18 reltol=1e-4
.temp {temp}

* BIAS
* Every device is off at the leakage bias, Vgs = 0 and |Vds| = VDD.
vdd vdd 0 {vdd}

* DEVICES
* Each device has its own ammeter at its source.
{devices}

.control
op
{control}
.endc
.end
