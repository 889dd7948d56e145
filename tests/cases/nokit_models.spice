* An invented device subcircuit in the form of the kit's, for the card reader's tests.
.option scale=1.0u
.param sw_shift = 0.01

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.2/w} nrs = {0.2/w}
+ sa = 0 sb = 0 sd = 0
+ shift = {sw_shift+0.004*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ sheet = {50*nf/w+400}
mtest d g s b test_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd}
+ nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf} delvto = {shift*(0.1/w+1)}
.model test_model.1 nmos
+ level = 54 version = 4.5 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-6
+ rsh = {sheet}
.model test_model.2 nmos
+ level = 54 version = 4.5 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 7E-6
+ rsh = {sheet} vth0 = {0.5+sw_shift}
.ends sky130_fd_pr__nfet_01v8
