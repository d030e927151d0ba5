/* Kit comparison test input */
library ("linear") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  default_operating_conditions : "typical_1v5";
  operating_conditions ("typical_1v5") {
    process : 1;
    temperature : 25;
    voltage : 1.5;
  }
  lu_table_template ("delay_3x3") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template ("energy_3x3") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
  }
  lu_table_template ("swapped_3x3") {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
  }
  cell ("linear_inv_12") {
    area : 9.5;
    cell_leakage_power : 0.02;
    leakage_power () {
      value : 0.01;
      when : "A";
    }
    leakage_power () {
      value : 0.03;
      when : "!A";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.004;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.029, 0.065, 0.425", \
            "0.074, 0.11, 0.47", \
            "0.524, 0.56, 0.92" );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.037, 0.091, 0.631", \
            "0.046, 0.1, 0.64", \
            "0.136, 0.19, 0.73" );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0145, 0.0325, 0.2125", \
            "0.037, 0.055, 0.235", \
            "0.262, 0.28, 0.46" );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.024, 0.051, 0.321", \
            "0.033, 0.06, 0.33", \
            "0.123, 0.15, 0.42" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.00502, 0.00511, 0.00601", \
            "0.00511, 0.0052, 0.0061", \
            "0.00601, 0.0061, 0.007" );
        }
        fall_power ("energy_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "-0.00099, -0.00108, -0.00198", \
            "-0.00081, -0.0009, -0.0018", \
            "0.00099, 0.0009, 0" );
        }
      }
    }
  }
  cell ("linear_inv_1") {
    area : 2.5;
    /* a brace } in a comment */
    cell_footprint : "inv{1}";
    cell_leakage_power : 0.003;
    leakage_power () {
      value : 0.004;
      when : "A";
    }
    leakage_power () {
      value : 0.002;
      when : "!A";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      timing () {
        related_pin : "A";
        cell_rise ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.029, 0.065, 0.425", \
            "0.074, 0.11, 0.47", \
            "0.524, 0.56, 0.92" );
        }
        rise_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.037, 0.091, 0.631", \
            "0.046, 0.1, 0.64", \
            "0.136, 0.19, 0.73" );
        }
        cell_fall ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.0145, 0.0325, 0.2125", \
            "0.037, 0.055, 0.235", \
            "0.262, 0.28, 0.46" );
        }
        fall_transition ("delay_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.024, 0.051, 0.321", \
            "0.033, 0.06, 0.33", \
            "0.123, 0.15, 0.42" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "0.00502, 0.00511, 0.00601", \
            "0.00511, 0.0052, 0.0061", \
            "0.00601, 0.0061, 0.007" );
        }
        fall_power ("energy_3x3") {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ( \
            "-0.00099, -0.00108, -0.00198", \
            "-0.00081, -0.0009, -0.0018", \
            "0.00099, 0.0009, 0" );
        }
      }
    }
  }
}
