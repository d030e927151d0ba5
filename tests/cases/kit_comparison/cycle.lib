/* Kit comparison test input: flip-flops for the Liberty energy a cycle */
library ("cycle") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  default_operating_conditions : "typical_2v";
  operating_conditions ("typical_2v") {
    process : 1;
    temperature : 25;
    voltage : 2.0;
  }
  power_lut_template ("pin_2") {
    variable_1 : input_transition_time;
  }
  power_lut_template ("energy_2x2") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  lu_table_template ("swapped_2") {
    variable_1 : total_output_net_capacitance;
  }
  cell ("cycle_dff_1") {
    area : 20;
    cell_leakage_power : 0.01;
    leakage_power () {
      value : 0.011;
      when : "!CLK & !D & !SLEEP & !Q";
    }
    leakage_power () {
      value : 0.012;
      when : "!CLK & D & !SLEEP & Q";
    }
    leakage_power () {
      value : 0.013;
      when : "CLK & (D | Q) & !SLEEP";
    }
    leakage_power () {
      value : 0.014;
      when : "CLK & !D & !Q & !SLEEP";
    }
    leakage_power () {
      value : 0.02;
      when : "SLEEP";
    }
    ff ("IQ", "IQN") {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0015;
      internal_power () {
        when : "!CLK";
        rise_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.001, 0.003");
        }
        fall_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.004, 0.006");
        }
      }
      internal_power () {
        when : "CLK";
        rise_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.1, 0.1");
        }
        fall_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.2, 0.2");
        }
      }
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0016;
      clock : true;
      internal_power () {
        when : "!D & !SLEEP & !Q";
        rise_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.010, 0.012");
        }
        fall_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.020, 0.022");
        }
      }
      internal_power () {
        when : "D & !SLEEP & Q";
        rise_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.030, 0.032");
        }
        fall_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.040, 0.042");
        }
      }
      internal_power () {
        when : "SLEEP";
        rise_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("1, 1");
        }
        fall_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("1, 1");
        }
      }
      internal_power () {
        rise_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.0005, 0.0005");
        }
        fall_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.0007, 0.0007");
        }
      }
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "(IQ&!SLEEP)";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.050, 0.060", \
                  "0.054, 0.064");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.030, 0.020", \
                  "0.034, 0.024");
        }
      }
      internal_power () {
        related_pin : "SLEEP";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("1, 1", \
                  "1, 1");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("1, 1", \
                  "1, 1");
        }
      }
    }
  }
  cell ("bare_dff_1") {
    area : 20;
    cell_leakage_power : 0.01;
    ff ("IQ", "IQN") {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0015;
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0016;
      clock : true;
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "(IQ&!SLEEP)";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.050, 0.060", \
                  "0.054, 0.064");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.030, 0.020", \
                  "0.034, 0.024");
        }
      }
    }
  }
  cell ("garbled_when_dff_1") {
    area : 20;
    cell_leakage_power : 0.01;
    ff ("IQ", "IQN") {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0015;
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0016;
      clock : true;
      internal_power () {
        when : "D & & Q";
        rise_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.01, 0.01");
        }
        fall_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.01, 0.01");
        }
      }
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "(IQ&!SLEEP)";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.050, 0.060", \
                  "0.054, 0.064");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.030, 0.020", \
                  "0.034, 0.024");
        }
      }
    }
  }
  cell ("unknown_pin_dff_1") {
    area : 20;
    cell_leakage_power : 0.01;
    ff ("IQ", "IQN") {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0015;
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0016;
      clock : true;
      internal_power () {
        when : "D & SCAN";
        rise_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.01, 0.01");
        }
        fall_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.01, 0.01");
        }
      }
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "(IQ&!SLEEP)";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.050, 0.060", \
                  "0.054, 0.064");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.030, 0.020", \
                  "0.034, 0.024");
        }
      }
    }
  }
  cell ("short_values_dff_1") {
    area : 20;
    cell_leakage_power : 0.01;
    ff ("IQ", "IQN") {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0015;
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0016;
      clock : true;
      internal_power () {
        rise_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.01");
        }
        fall_power ("pin_2") {
          index_1 ("0.01, 0.09");
          values ("0.01, 0.01");
        }
      }
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "(IQ&!SLEEP)";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.050, 0.060", \
                  "0.054, 0.064");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.030, 0.020", \
                  "0.034, 0.024");
        }
      }
    }
  }
  cell ("swapped_template_dff_1") {
    area : 20;
    cell_leakage_power : 0.01;
    ff ("IQ", "IQN") {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0015;
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0016;
      clock : true;
      internal_power () {
        rise_power ("swapped_2") {
          index_1 ("0.01, 0.09");
          values ("0.01, 0.01");
        }
        fall_power ("swapped_2") {
          index_1 ("0.01, 0.09");
          values ("0.01, 0.01");
        }
      }
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "(IQ&!SLEEP)";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.050, 0.060", \
                  "0.054, 0.064");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.030, 0.020", \
                  "0.034, 0.024");
        }
      }
    }
  }
  cell ("two_leakage_dff_1") {
    area : 20;
    cell_leakage_power : 0.01;
    leakage_power () {
      value : 0.01;
      when : "!CLK";
    }
    leakage_power () {
      value : 0.02;
      when : "!D";
    }
    ff ("IQ", "IQN") {
      next_state : "D";
      clocked_on : "CLK";
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0015;
    }
    pin ("CLK") {
      direction : "input";
      capacitance : 0.0016;
      clock : true;
    }
    pin ("SLEEP") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Q") {
      direction : "output";
      function : "(IQ&!SLEEP)";
      internal_power () {
        related_pin : "CLK";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.050, 0.060", \
                  "0.054, 0.064");
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.001, 0.011");
          values ("0.030, 0.020", \
                  "0.034, 0.024");
        }
      }
    }
  }
}
