/* Made by: whetleak liberty */
/* Leakage of sky130_sram_1kbyte_1rw1r_32x256_8 at corner tt (tt_mm, 1.8 V, 25 C) on kit sky130A, from our own ngspice runs. Each state's value is the mean of 10 macro samples under mismatch, each sense amplifier in the held state that draws more, in the data pattern whose mean is largest, from `whetleak macro --jobs 8 --slices 50 --reads 50 --samples 10`; the nominal in the same held states and the standard error stand beside it. The leakage is that of the kit's SPICE netlist as shipped, which has no wires and no junction areas on most devices, and the standby leakage of the kit's layout is markedly lower. */
/* Input capacitance is charge over swing from a transient of the periphery at 25 C, from `whetleak pins`. It is the charge of the gates that each pin drives and leaves out the macro's internal pin wiring. The cell has no function and no timing arcs. */
/* port 1 selected is left out: macro:port1_selected_25C in signoff/pending */
library (sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1mW";
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25;
  operating_conditions (sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C) {
    process : 1.0;
    voltage : 1.8;
    temperature : 25;
  }
  default_operating_conditions : sky130_sram_1kbyte_1rw1r_32x256_8_TT_1p8V_25C;
  voltage_map (VCCD1, 1.8);
  voltage_map (VSSD1, 0);
  type (bus4) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 3;
    bit_to : 0;
    downto : true;
  }
  type (bus8) {
    base_type : array;
    data_type : bit;
    bit_width : 8;
    bit_from : 7;
    bit_to : 0;
    downto : true;
  }
  type (bus32) {
    base_type : array;
    data_type : bit;
    bit_width : 32;
    bit_from : 31;
    bit_to : 0;
    downto : true;
  }
  cell (sky130_sram_1kbyte_1rw1r_32x256_8) {
    area : 190712.55;
    dont_use : true;
    dont_touch : true;
    pg_pin (vccd1) {
      voltage_name : VCCD1;
      pg_type : primary_power;
    }
    pg_pin (vssd1) {
      voltage_name : VSSD1;
      pg_type : primary_ground;
    }
    cell_leakage_power : 0.52678;
    leakage_power () {
      /* deselected: pattern all 1, mean of 10 samples 0.52678 mW, standard error 0.013164 mW, nominal 0.192296 mW, array 0.0018% */
      when : "csb0 & csb1";
      value : 0.52678;
    }
    leakage_power () {
      /* port 0 selected: pattern all 1, mean of 10 samples 0.526778 mW, standard error 0.013164 mW, nominal 0.192294 mW, array 0.0018% */
      when : "!csb0 & csb1";
      value : 0.526778;
    }
    bus (din0) {
      bus_type : bus32;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      pin (din0[31]) {
        capacitance : 0.0047646;
        rise_capacitance : 0.00478709;
        fall_capacitance : 0.00474212;
      }
      pin (din0[30]) {
        capacitance : 0.0047646;
        rise_capacitance : 0.00478709;
        fall_capacitance : 0.00474212;
      }
      pin (din0[29]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478705;
        fall_capacitance : 0.00474212;
      }
      pin (din0[28]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478705;
        fall_capacitance : 0.00474212;
      }
      pin (din0[27]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[26]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[25]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[24]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[23]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[22]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[21]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[20]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[19]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[18]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[17]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[16]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[15]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[14]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[13]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[12]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[11]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[10]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[9]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[8]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[7]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[6]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[5]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[4]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[3]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[2]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[1]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (din0[0]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
    }
    bus (addr0) {
      bus_type : bus8;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      pin (addr0[7]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (addr0[6]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (addr0[5]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (addr0[4]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (addr0[3]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (addr0[2]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (addr0[1]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
      pin (addr0[0]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478704;
        fall_capacitance : 0.00474212;
      }
    }
    bus (addr1) {
      bus_type : bus8;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      pin (addr1[7]) {
        capacitance : 0.0047646;
        rise_capacitance : 0.0047871;
        fall_capacitance : 0.0047421;
      }
      pin (addr1[6]) {
        capacitance : 0.0047646;
        rise_capacitance : 0.0047871;
        fall_capacitance : 0.0047421;
      }
      pin (addr1[5]) {
        capacitance : 0.00476459;
        rise_capacitance : 0.00478708;
        fall_capacitance : 0.0047421;
      }
      pin (addr1[4]) {
        capacitance : 0.00476459;
        rise_capacitance : 0.00478708;
        fall_capacitance : 0.0047421;
      }
      pin (addr1[3]) {
        capacitance : 0.00476459;
        rise_capacitance : 0.00478708;
        fall_capacitance : 0.0047421;
      }
      pin (addr1[2]) {
        capacitance : 0.00476459;
        rise_capacitance : 0.00478708;
        fall_capacitance : 0.0047421;
      }
      pin (addr1[1]) {
        capacitance : 0.00476459;
        rise_capacitance : 0.00478708;
        fall_capacitance : 0.0047421;
      }
      pin (addr1[0]) {
        capacitance : 0.0047646;
        rise_capacitance : 0.00478708;
        fall_capacitance : 0.00474212;
      }
    }
    pin (csb0) {
      direction : input;
      capacitance : 0.0047569;
      rise_capacitance : 0.00474212;
      fall_capacitance : 0.00477167;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    pin (csb1) {
      direction : input;
      capacitance : 0.00475697;
      rise_capacitance : 0.00474219;
      fall_capacitance : 0.00477174;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    pin (web0) {
      direction : input;
      capacitance : 0.00475699;
      rise_capacitance : 0.00474225;
      fall_capacitance : 0.00477174;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    pin (clk0) {
      direction : input;
      clock : true;
      capacitance : 0.00184236;
      rise_capacitance : 0.00184226;
      fall_capacitance : 0.00184246;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    pin (clk1) {
      direction : input;
      clock : true;
      capacitance : 0.00184236;
      rise_capacitance : 0.00184226;
      fall_capacitance : 0.00184246;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    bus (wmask0) {
      bus_type : bus4;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      pin (wmask0[3]) {
        capacitance : 0.00476459;
        rise_capacitance : 0.00478708;
        fall_capacitance : 0.0047421;
      }
      pin (wmask0[2]) {
        capacitance : 0.00476461;
        rise_capacitance : 0.0047871;
        fall_capacitance : 0.00474212;
      }
      pin (wmask0[1]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478705;
        fall_capacitance : 0.00474212;
      }
      pin (wmask0[0]) {
        capacitance : 0.00476458;
        rise_capacitance : 0.00478705;
        fall_capacitance : 0.00474212;
      }
    }
    bus (dout0) {
      bus_type : bus32;
      direction : output;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      pin (dout0[31]) {
      }
      pin (dout0[30]) {
      }
      pin (dout0[29]) {
      }
      pin (dout0[28]) {
      }
      pin (dout0[27]) {
      }
      pin (dout0[26]) {
      }
      pin (dout0[25]) {
      }
      pin (dout0[24]) {
      }
      pin (dout0[23]) {
      }
      pin (dout0[22]) {
      }
      pin (dout0[21]) {
      }
      pin (dout0[20]) {
      }
      pin (dout0[19]) {
      }
      pin (dout0[18]) {
      }
      pin (dout0[17]) {
      }
      pin (dout0[16]) {
      }
      pin (dout0[15]) {
      }
      pin (dout0[14]) {
      }
      pin (dout0[13]) {
      }
      pin (dout0[12]) {
      }
      pin (dout0[11]) {
      }
      pin (dout0[10]) {
      }
      pin (dout0[9]) {
      }
      pin (dout0[8]) {
      }
      pin (dout0[7]) {
      }
      pin (dout0[6]) {
      }
      pin (dout0[5]) {
      }
      pin (dout0[4]) {
      }
      pin (dout0[3]) {
      }
      pin (dout0[2]) {
      }
      pin (dout0[1]) {
      }
      pin (dout0[0]) {
      }
    }
    bus (dout1) {
      bus_type : bus32;
      direction : output;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
      pin (dout1[31]) {
      }
      pin (dout1[30]) {
      }
      pin (dout1[29]) {
      }
      pin (dout1[28]) {
      }
      pin (dout1[27]) {
      }
      pin (dout1[26]) {
      }
      pin (dout1[25]) {
      }
      pin (dout1[24]) {
      }
      pin (dout1[23]) {
      }
      pin (dout1[22]) {
      }
      pin (dout1[21]) {
      }
      pin (dout1[20]) {
      }
      pin (dout1[19]) {
      }
      pin (dout1[18]) {
      }
      pin (dout1[17]) {
      }
      pin (dout1[16]) {
      }
      pin (dout1[15]) {
      }
      pin (dout1[14]) {
      }
      pin (dout1[13]) {
      }
      pin (dout1[12]) {
      }
      pin (dout1[11]) {
      }
      pin (dout1[10]) {
      }
      pin (dout1[9]) {
      }
      pin (dout1[8]) {
      }
      pin (dout1[7]) {
      }
      pin (dout1[6]) {
      }
      pin (dout1[5]) {
      }
      pin (dout1[4]) {
      }
      pin (dout1[3]) {
      }
      pin (dout1[2]) {
      }
      pin (dout1[1]) {
      }
      pin (dout1[0]) {
      }
    }
  }
}
