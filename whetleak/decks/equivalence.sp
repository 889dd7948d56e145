* whetleak shared-model equivalence {macro} {section} {form}
{models}
.option gmin={gmin} abstol=1e-18 reltol=1e-4
.temp {temp}

{circuit}

* SUPPLIES
vdd_control vdd_control 0 {vdd}
vdd_column vdd_column 0 {vdd}
vdd_dff vdd_dff 0 {vdd}
vdd_wordline vdd_wordline 0 {vdd}
vdd_cell vdd_cell 0 {vdd}

* CONTROL LOGIC, SELECTED FOR A READ WITH THE CLOCK LOW
vcsb csb 0 0
vweb web 0 {vdd}
vclk clk 0 0
vrbl_bl rbl_bl 0 {vdd}

* COLUMN, PRECHARGED AND SELECTED, SENSE AMPLIFIER AND WRITE DRIVER OFF
vp_en_bar p_en_bar_column 0 0
vsel sel 0 {vdd}
vs_en s_en_column 0 0
vw_en w_en_column 0 0
vdin din 0 0

* FLIP-FLOP
vd d 0 {vdd}
vclk_dff clk_dff 0 0

* WORD LINE DRIVER, DRIVING ITS WORD LINE HIGH
vwl_a wl_a 0 {vdd}
vwl_b wl_b 0 {vdd}

* BITCELL, WRITTEN TO 0 THROUGH PORT 0
vwl0 wl0 0 {vdd}
vbl0 bl0 0 0
vbr0 br0 0 {vdd}
vwl1 wl1 0 0
vbl1 bl1 0 {vdd}
vbr1 br1 0 {vdd}

.control
set numdgt=12
op
echo "begin operating point"
print all
echo "end operating point"
.endc
.end
