/* Push-out test case: the flip-flop's D pin with a value of its own at each grid point */
library ("pushout_case") {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  lu_table_template ("constraint_3x3") {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
  }
  lu_table_template ("swapped_3x3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
  }
  cell ("zpg_dff_d0q0_1") {
    pin ("D") {
      direction : "input";
      capacitance : 0.002;
      timing () {
        related_pin : "CLK";
        timing_type : "setup_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ( \
            "0.111, 0.112, 0.113", \
            "0.121, 0.122, 0.123", \
            "0.131, 0.132, 0.133" );
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ( \
            "0.211, 0.212, 0.213", \
            "0.221, 0.222, 0.223", \
            "0.231, 0.232, 0.233" );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : "hold_rising";
        rise_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ( \
            "-0.311, -0.312, -0.313", \
            "-0.321, -0.322, -0.323", \
            "-0.331, -0.332, -0.333" );
        }
        fall_constraint ("constraint_3x3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ( \
            "-0.411, -0.412, -0.413", \
            "-0.421, -0.422, -0.423", \
            "-0.431, -0.432, -0.433" );
        }
      }
    }
  }
}
