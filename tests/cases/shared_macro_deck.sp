* whetleak test deck of shared_macro.spice, {form}
{models}
.option gmin=1e-18 abstol=1e-18 reltol=1e-4
.temp 25
{circuit}
vccd1 vccd1 0 1.8
vssd1 vssd1 0 0
vdin din 0 1.8
vcsb csb 0 1.8
vclk clk 0 0
vbl_0_0 bl_0_0 0 1.8
vbl_1_0 bl_1_0 0 1.8
vbr_0_0 br_0_0 0 1.8
vbr_1_0 br_1_0 0 1.8
vbl_0_1 bl_0_1 0 1.8
vbl_1_1 bl_1_1 0 1.8
vbr_0_1 br_0_1 0 1.8
vbr_1_1 br_1_1 0 1.8
vwl_0_0 wl_0_0 0 1.8
vwl_1_0 wl_1_0 0 0
vwl_0_1 wl_0_1 0 0
vwl_1_1 wl_1_1 0 0
.control
set numdgt=12
op
echo "begin operating point"
print all
echo "end operating point"
.endc
.end
