* whetleak bitline roles {macro} {corner} ({section}, nominal)
{models}
.option gmin={gmin} abstol=1e-18 reltol=1e-4

* BITLINE
* The dc analyses sweep it. The transient steps it from VDD to VDD/2 for the charge.
vbitline bitline 0 dc 0 pwl(0 {vdd} 1n {vdd} 2n {half})
vhigh high 0 {vdd}

* ROLES
{devices}

* The latch devices' figures are the same to the last digit without ngspice's model check,
* which it repeats at every analysis.
.control
set ng_nomodcheck
{control}
.endc
.end
