* whetleak device sweep {macro} {corner} sample {sample}
{models}
.option gmin={gmin} abstol=1e-18 reltol=1e-4 klu

* BIAS
* The p-channel devices see the negated gate and drain buses.
vg gn 0 0
vd dn 0 {vds_ref}
eg gp 0 gn 0 -1
ed dp 0 dn 0 -1

* DEVICES
{devices}

* The latch devices' figures are the same to the last digit without ngspice's model check,
* which it repeats at every analysis.
.control
set ng_nomodcheck
{control}
.endc
.end
