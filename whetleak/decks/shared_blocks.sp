* whetleak shared-model equivalence blocks of the macro's own subcircuits

* ONE COLUMN OF PORT 0
.subckt whetleak_column bl br bl_out br_out dout din p_en_bar sel s_en w_en vdd gnd
xprecharge bl br p_en_bar vdd precharge_0
xmux bl br bl_out br_out sel gnd column_mux
xsense bl_out br_out dout s_en vdd gnd sky130_fd_bd_sram__openram_sense_amp
xwrite din bl_out br_out w_en vdd gnd sky130_fd_bd_sram__openram_write_driver
.ends whetleak_column

* BLOCKS
xcontrol csb web clk rbl_bl s_en w_en p_en_bar wl_en clk_buf vdd_control 0 control_logic_rw
xcolumn bl br bl_out br_out dout din p_en_bar_column sel s_en_column w_en_column vdd_column 0 whetleak_column
xdff d q clk_dff vdd_dff 0 sky130_fd_bd_sram__openram_dff
xwordline wl_a wl_b wl vdd_wordline 0 wordline_driver
xcell bl0 br0 bl1 br1 wl0 wl1 vdd_cell 0 sky130_fd_bd_sram__openram_dp_cell
