/* A two-cell library for the Liberty reader of itemweave/verify/crosscheck.py: every table is
   v = 1 + 2 x + 3 y + 4 x y (x = variable_1, y = variable_2), which bilinear interpolation gives
   exactly, inside the indices and outside them. */
library ("tiny") {
    time_unit : "1ns";
    nom_voltage : 1.8000000000;
    nom_temperature : 25.0000000000;
    lu_table_template ("del_2_3") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1("0.1, 0.3");
        index_2("0.0, 0.5, 2.0");
    }
    lu_table_template ("vio_2_2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
        index_1("1, 2");
        index_2("1, 2");
    }
    cell ("c1") {
        /* lost (Q not held; the value is the largest over the holds before): D&CLK&!Q (ngspice at 10 ms). */
        /* not settled (moved more than 5 % between the last two holds at which held): !D&CLK&Q (combined). */
        leakage_power () {
            value : 2.5;
            when : "D&CLK&!Q";
        }
        leakage_power () {
            value : 0.75;
            when : "!D&CLK&Q";
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "CLK";
                timing_type : "rising_edge";
                cell_rise ("del_2_3") {
                    values("1.2, 2.9, 8.0", \
                           "1.6, 3.7, 10.0");
                }
                cell_fall ("del_2_3") {
                    index_1("0.1, 0.3");
                    index_2("0.0, 0.5, 2.0");
                    values("1.2, 2.9, 8.0", "1.6, 3.7, 10.0");
                }
            }
        }
        pin ("D") {
            direction : "input";
            rise_capacitance : 0.002;
            timing () {
                related_pin : "CLK";
                timing_type : "setup_rising";
                rise_constraint ("vio_2_2") {
                    values("10, 17", "16, 27");
                }
            }
        }
    }
}
