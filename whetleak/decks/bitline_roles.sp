* whetleak bitline roles {macro} {corner} ({section}, nominal)
{models}
.option gmin={gmin} abstol=1e-18 reltol=1e-4

* BITLINE
* The dc analyses sweep it. The transient steps it from VDD to VDD/2 for the charge.
vbitline bitline 0 dc 0 pwl(0 {vdd} 1n {vdd} 2n {half})
vhigh high 0 {vdd}

* ROLES
{devices}

.control
{control}
.endc
.end
