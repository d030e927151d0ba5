/* Kit comparison test input: logic cells whose tables are planes a + b * slew + c * load */
library ("gates") {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  default_operating_conditions : "typical_2v0";
  operating_conditions ("typical_2v0") {
    process : 1;
    temperature : 25;
    voltage : 2.0;
  }
  lu_table_template ("delay_2x2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template ("energy_2x2") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
  }
  power_lut_template ("pin_2") {
    variable_1 : input_transition_time;
  }
  cell ("plane_nand2_1") {
    area : 4.0;
    cell_leakage_power : 0.0025;
    leakage_power () {
      value : 0.001;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.002;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.003;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.004;
      when : "A&B";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0021;
      internal_power () {
          rise_power ("pin_2") {
            index_1 ("0.01, 0.09");
            values ("-0.003, -0.003");
          }
          fall_power ("pin_2") {
            index_1 ("0.01, 0.09");
            values ("0.0045, 0.0045");
          }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0023;
    }
    pin ("Y") {
      direction : "output";
      function : "(!(A&B))";
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.12, 0.22", \
            "0.2, 0.3" );
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.059, 0.099", \
            "0.099, 0.139" );
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.094, 0.214", \
            "0.11, 0.23" );
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.047, 0.107", \
            "0.055, 0.115" );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.14, 0.24", \
            "0.22, 0.32" );
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.049, 0.089", \
            "0.089, 0.129" );
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.104, 0.224", \
            "0.12, 0.24" );
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.037, 0.097", \
            "0.045, 0.105" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0043, 0.0063", \
            "0.0051, 0.0071" );
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0022, 0.0032", \
            "0.003, 0.004" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0053, 0.0073", \
            "0.0061, 0.0081" );
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0012, 0.0022", \
            "0.002, 0.003" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.53, 0.73", \
            "0.61, 0.81" );
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.12, 0.22", \
            "0.2, 0.3" );
        }
      }
    }
  }
  cell ("two_arcs_nand2_1") {
    area : 4.0;
    cell_leakage_power : 0.0025;
    leakage_power () {
      value : 0.001;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.002;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.003;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.004;
      when : "A&B";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0021;
      internal_power () {
          rise_power ("pin_2") {
            index_1 ("0.01, 0.09");
            values ("-0.003, -0.003");
          }
          fall_power ("pin_2") {
            index_1 ("0.01, 0.09");
            values ("0.0045, 0.0045");
          }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0023;
    }
    pin ("Y") {
      direction : "output";
      function : "(!(A&B))";
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.12, 0.22", \
            "0.2, 0.3" );
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.059, 0.099", \
            "0.099, 0.139" );
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.094, 0.214", \
            "0.11, 0.23" );
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.047, 0.107", \
            "0.055, 0.115" );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.14, 0.24", \
            "0.22, 0.32" );
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.049, 0.089", \
            "0.089, 0.129" );
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.104, 0.224", \
            "0.12, 0.24" );
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.037, 0.097", \
            "0.045, 0.105" );
        }
      }
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.12, 0.22", \
            "0.2, 0.3" );
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.059, 0.099", \
            "0.099, 0.139" );
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.094, 0.214", \
            "0.11, 0.23" );
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.047, 0.107", \
            "0.055, 0.115" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0043, 0.0063", \
            "0.0051, 0.0071" );
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0022, 0.0032", \
            "0.003, 0.004" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0053, 0.0073", \
            "0.0061, 0.0081" );
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0012, 0.0022", \
            "0.002, 0.003" );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.53, 0.73", \
            "0.61, 0.81" );
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.12, 0.22", \
            "0.2, 0.3" );
        }
      }
    }
  }
  cell ("no_power_nand2_1") {
    area : 4.0;
    cell_leakage_power : 0.0025;
    leakage_power () {
      value : 0.001;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.002;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.003;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.004;
      when : "A&B";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0021;
      internal_power () {
          rise_power ("pin_2") {
            index_1 ("0.01, 0.09");
            values ("-0.003, -0.003");
          }
          fall_power ("pin_2") {
            index_1 ("0.01, 0.09");
            values ("0.0045, 0.0045");
          }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0023;
    }
    pin ("Y") {
      direction : "output";
      function : "(!(A&B))";
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.12, 0.22", \
            "0.2, 0.3" );
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.059, 0.099", \
            "0.099, 0.139" );
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.094, 0.214", \
            "0.11, 0.23" );
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.047, 0.107", \
            "0.055, 0.115" );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.14, 0.24", \
            "0.22, 0.32" );
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.049, 0.089", \
            "0.089, 0.129" );
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.104, 0.224", \
            "0.12, 0.24" );
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.037, 0.097", \
            "0.045, 0.105" );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0043, 0.0063", \
            "0.0051, 0.0071" );
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0022, 0.0032", \
            "0.003, 0.004" );
        }
      }
    }
  }
  cell ("self_when_nand2_1") {
    area : 4.0;
    cell_leakage_power : 0.0025;
    leakage_power () {
      value : 0.001;
      when : "!A&!B";
    }
    leakage_power () {
      value : 0.002;
      when : "!A&B";
    }
    leakage_power () {
      value : 0.003;
      when : "A&!B";
    }
    leakage_power () {
      value : 0.004;
      when : "A&B";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0021;
      internal_power () {
          rise_power ("pin_2") {
            index_1 ("0.01, 0.09");
            values ("-0.003, -0.003");
          }
          fall_power ("pin_2") {
            index_1 ("0.01, 0.09");
            values ("0.0045, 0.0045");
          }
      }
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.0023;
    }
    pin ("Y") {
      direction : "output";
      function : "(!(A&B))";
      timing () {
        related_pin : "A";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.12, 0.22", \
            "0.2, 0.3" );
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.059, 0.099", \
            "0.099, 0.139" );
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.094, 0.214", \
            "0.11, 0.23" );
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.047, 0.107", \
            "0.055, 0.115" );
        }
      }
      timing () {
        related_pin : "B";
        cell_rise ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.14, 0.24", \
            "0.22, 0.32" );
        }
        cell_fall ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.049, 0.089", \
            "0.089, 0.129" );
        }
        rise_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.104, 0.224", \
            "0.12, 0.24" );
        }
        fall_transition ("delay_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.037, 0.097", \
            "0.045, 0.105" );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "A & B";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0043, 0.0063", \
            "0.0051, 0.0071" );
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0022, 0.0032", \
            "0.003, 0.004" );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0053, 0.0073", \
            "0.0061, 0.0081" );
        }
        fall_power ("energy_2x2") {
          index_1 ("0.01, 0.09");
          index_2 ("0.002, 0.022");
          values ( \
            "0.0012, 0.0022", \
            "0.002, 0.003" );
        }
      }
    }
  }
  cell ("plane_tie_1") {
    area : 3.0;
    cell_leakage_power : 0.005;
    pin ("HI") {
      direction : "output";
      function : "1";
    }
    pin ("LO") {
      direction : "output";
      function : "0";
    }
  }
}
