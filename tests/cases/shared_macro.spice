* A small macro in the form of the kit's OpenRAM macros, for the shared-model writer's tests.
* It holds the two-column array of small_array.spice, one flip-flop, and an inverter chain with
* two sizes of nfet_01v8, an m=3 instance and an nf=2 instance. The split nodes sit between two
* off devices in a stack, where their leakages meet, so that their voltages follow each
* device's card.
.include small_array.spice

.SUBCKT sky130_fd_bd_sram__openram_dff D Q CLK VDD GND
X1 n1 D GND GND sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
X2 n1 D VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 m=1
X3 Q n1 GND GND sky130_fd_pr__nfet_01v8 W=1 L=0.15 m=1
X4 Q n1 VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 m=1
.ENDS

.SUBCKT chain a z vdd gnd
Xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8 m=1 w=1.12 l=0.15
Xn1 mid a gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=0.74 l=0.15
Xp2 z mid vdd vdd sky130_fd_pr__pfet_01v8 m=3 w=2.0 l=0.15
Xn2 z mid gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=2.0 l=0.15 nf=2
Xn5 vdd gnd split gnd sky130_fd_pr__nfet_01v8 m=1 w=0.74 l=0.15
Xn3 split gnd gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=1 l=0.15
Xn6 vdd gnd split_nf gnd sky130_fd_pr__nfet_01v8 m=1 w=0.74 l=0.15
Xn4 split_nf gnd gnd gnd sky130_fd_pr__nfet_01v8 m=1 w=2.0 l=0.15 nf=2
.ENDS

.SUBCKT shared_macro din csb clk dout bl_0_0 bl_1_0 br_0_0 br_1_0 bl_0_1 bl_1_1 br_0_1 br_1_1
+ wl_0_0 wl_1_0 wl_0_1 wl_1_1 vccd1 vssd1
*.PININFO din:I csb:I clk:I dout:O bl_0_0:I bl_1_0:I br_0_0:I br_1_0:I bl_0_1:I bl_1_1:I
*.PININFO br_0_1:I br_1_1:I wl_0_0:I wl_1_0:I wl_0_1:I wl_1_1:I vccd1:B vssd1:B
Xarray bl_0_0 bl_1_0 br_0_0 br_1_0 bl_0_1 bl_1_1 br_0_1 br_1_1
+ wl_0_0 wl_1_0 wl_0_1 wl_1_1 vccd1 vssd1 replica_bitcell_array
Xff din q_int clk vccd1 vssd1 sky130_fd_bd_sram__openram_dff
Xchain q_int dout vccd1 vssd1 chain
.ENDS
