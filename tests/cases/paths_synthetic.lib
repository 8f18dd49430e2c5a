/* Synthetic test library for niscale's own checks. Every figure below is made up from linear
   formulas (delay = d0 + a * transition + r * load) and describes no silicon and no kit table. Its
   input edge is a straight ramp. */
library (paths_synthetic) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.04, 0.16, 0.64, 2.56");
    index_2 ("0.001, 0.004, 0.016, 0.064, 0.256");
  }
  lu_table_template (niscale_driver_waveform) {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("0.01, 2.56");
    index_2 ("0, 1");
  }
  normalized_driver_waveform (niscale_driver_waveform) {
    index_1 ("0.01, 2.56");
    index_2 ("0, 1");
    values ( \
      "0, 0.0166667", \
      "0, 4.26667" \
    );
  }
  cell (sg13g2_inv_1) {
    area : 5.0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.004;
      max_transition : 2.56;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.256;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.03100, 0.05500, 0.15100, 0.53500, 2.07100", \
            "0.04000, 0.06400, 0.16000, 0.54400, 2.08000", \
            "0.07600, 0.10000, 0.19600, 0.58000, 2.11600", \
            "0.22000, 0.24400, 0.34000, 0.72400, 2.26000", \
            "0.79600, 0.82000, 0.91600, 1.30000, 2.83600");
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.02200, 0.03700, 0.09700, 0.33700, 1.29700", \
            "0.02800, 0.04300, 0.10300, 0.34300, 1.30300", \
            "0.05200, 0.06700, 0.12700, 0.36700, 1.32700", \
            "0.14800, 0.16300, 0.22300, 0.46300, 1.42300", \
            "0.53200, 0.54700, 0.60700, 0.84700, 1.80700");
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.02750, 0.07550, 0.26750, 1.03550, 4.10750", \
            "0.03200, 0.08000, 0.27200, 1.04000, 4.11200", \
            "0.05000, 0.09800, 0.29000, 1.05800, 4.13000", \
            "0.12200, 0.17000, 0.36200, 1.13000, 4.20200", \
            "0.41000, 0.45800, 0.65000, 1.41800, 4.49000");
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.01850, 0.04850, 0.16850, 0.64850, 2.56850", \
            "0.02150, 0.05150, 0.17150, 0.65150, 2.57150", \
            "0.03350, 0.06350, 0.18350, 0.66350, 2.58350", \
            "0.08150, 0.11150, 0.23150, 0.71150, 2.63150", \
            "0.27350, 0.30350, 0.42350, 0.90350, 2.82350");
        }
      }
    }
  }
  cell (sg13g2_inv_2) {
    area : 7.0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.008;
      max_transition : 2.56;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.256;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.02500, 0.03700, 0.08500, 0.27700, 1.04500", \
            "0.03400, 0.04600, 0.09400, 0.28600, 1.05400", \
            "0.07000, 0.08200, 0.13000, 0.32200, 1.09000", \
            "0.21400, 0.22600, 0.27400, 0.46600, 1.23400", \
            "0.79000, 0.80200, 0.85000, 1.04200, 1.81000");
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.01750, 0.02500, 0.05500, 0.17500, 0.65500", \
            "0.02350, 0.03100, 0.06100, 0.18100, 0.66100", \
            "0.04750, 0.05500, 0.08500, 0.20500, 0.68500", \
            "0.14350, 0.15100, 0.18100, 0.30100, 0.78100", \
            "0.52750, 0.53500, 0.56500, 0.68500, 1.16500");
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.01850, 0.04250, 0.13850, 0.52250, 2.05850", \
            "0.02300, 0.04700, 0.14300, 0.52700, 2.06300", \
            "0.04100, 0.06500, 0.16100, 0.54500, 2.08100", \
            "0.11300, 0.13700, 0.23300, 0.61700, 2.15300", \
            "0.40100, 0.42500, 0.52100, 0.90500, 2.44100");
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.01250, 0.02750, 0.08750, 0.32750, 1.28750", \
            "0.01550, 0.03050, 0.09050, 0.33050, 1.29050", \
            "0.02750, 0.04250, 0.10250, 0.34250, 1.30250", \
            "0.07550, 0.09050, 0.15050, 0.39050, 1.35050", \
            "0.26750, 0.28250, 0.34250, 0.58250, 1.54250");
        }
      }
    }
  }
  cell (sg13g2_buf_1) {
    area : 7.0;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.003;
      max_transition : 2.56;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 0.256;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          values ( \
            "0.05700, 0.07500, 0.14700, 0.43500, 1.58700", \
            "0.06000, 0.07800, 0.15000, 0.43800, 1.59000", \
            "0.07200, 0.09000, 0.16200, 0.45000, 1.60200", \
            "0.12000, 0.13800, 0.21000, 0.49800, 1.65000", \
            "0.31200, 0.33000, 0.40200, 0.69000, 1.84200");
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.06100, 0.07600, 0.13600, 0.37600, 1.33600", \
            "0.06400, 0.07900, 0.13900, 0.37900, 1.33900", \
            "0.07600, 0.09100, 0.15100, 0.39100, 1.35100", \
            "0.12400, 0.13900, 0.19900, 0.43900, 1.39900", \
            "0.31600, 0.33100, 0.39100, 0.63100, 1.59100");
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.03750, 0.07350, 0.21750, 0.79350, 3.09750", \
            "0.03900, 0.07500, 0.21900, 0.79500, 3.09900", \
            "0.04500, 0.08100, 0.22500, 0.80100, 3.10500", \
            "0.06900, 0.10500, 0.24900, 0.82500, 3.12900", \
            "0.16500, 0.20100, 0.34500, 0.92100, 3.22500");
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.03800, 0.06800, 0.18800, 0.66800, 2.58800", \
            "0.03950, 0.06950, 0.18950, 0.66950, 2.58950", \
            "0.04550, 0.07550, 0.19550, 0.67550, 2.59550", \
            "0.06950, 0.09950, 0.21950, 0.69950, 2.61950", \
            "0.16550, 0.19550, 0.31550, 0.79550, 2.71550");
        }
      }
    }
  }
}
