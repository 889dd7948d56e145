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

.control
{control}
.endc
.end
