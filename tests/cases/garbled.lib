/* Deliberately broken test input: a leakage Liberty of sky130_sram_1kbyte_1rw1r_32x256_8 whose value line in the leakage_power group of port 0 selected is garbled. OpenSTA must refuse to read it. */
/* Its leakage values come from the means under mismatch of the largest pattern at tt and 25 C in the macro leakage report; it carries no pin capacitance. */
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
    cell_leakage_power : 0.4929835;
    leakage_power () {
      when : "csb0 & csb1";
      value : 0.4929835;
    }
    leakage_power () {
      when : "!csb0 & csb1";
      value : 0.49?%$&823;
    }
    bus (din0) {
      bus_type : bus32;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    bus (addr0) {
      bus_type : bus8;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    bus (addr1) {
      bus_type : bus8;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    pin (csb0) {
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    pin (csb1) {
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    pin (web0) {
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    pin (clk0) {
      direction : input;
      clock : true;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    pin (clk1) {
      direction : input;
      clock : true;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    bus (wmask0) {
      bus_type : bus4;
      direction : input;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    bus (dout0) {
      bus_type : bus32;
      direction : output;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
    bus (dout1) {
      bus_type : bus32;
      direction : output;
      related_power_pin : vccd1;
      related_ground_pin : vssd1;
    }
  }
}
