/* A small Liberty for the reader's and the comparison's unit tests (tests/test_libbench.py):
   one inverter "t_1" with 4 x 4 tables, thresholds like the library's. */
library ("tiny__tt_025C_1v80") {
    delay_model : "table_lookup";
    nom_voltage : 1.8000000000;
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_derate_from_library : 1.0000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.000000000;
    slew_upper_threshold_pct_rise : 80.000000000;
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_iw_sc_hd__t_1") {
        leakage_power () {
            value : 0.0020000000;
            when : "!A";
        }
        leakage_power () {
            value : 0.0040000000;
            when : "A";
        }
        cell_leakage_power : 0.0030000000;
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.0020000000;
            fall_capacitance : 0.0018000000;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.05, 0.12");
                    index_2("0.0005, 0.0011, 0.0026, 0.0061");
                    values("0.0100, 0.0110, 0.0120, 0.0130", \
                        "0.0101, 0.0111, 0.0121, 0.0131", \
                        "0.0102, 0.0112, 0.0122, 0.0132", \
                        "0.0103, 0.0113, 0.0123, 0.0133");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.01, 0.02, 0.05, 0.12");
                    index_2("0.0005, 0.0011, 0.0026, 0.0061");
                    values("0.0010, -0.0010, -0.0030, -0.0080", \
                        "0.0011, -0.0011, -0.0031, -0.0081", \
                        "0.0012, -0.0012, -0.0032, -0.0082", \
                        "0.0013, -0.0013, -0.0033, -0.0083");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_4_4") {
                    index_1("0.01, 0.02, 0.05, 0.12");
                    index_2("0.0005, 0.0011, 0.0026, 0.0061");
                    values("0.020, 0.030, 0.040, 0.050", \
                        "0.021, 0.031, 0.041, 0.051", \
                        "0.022, 0.032, 0.042, 0.052", \
                        "0.023, 0.033, 0.043, 0.053");
                }
                cell_fall ("del_1_4_4") {
                    index_1("0.01, 0.02, 0.05, 0.12");
                    index_2("0.0005, 0.0011, 0.0026, 0.0061");
                    values("0.010, 0.015, 0.020, 0.025", \
                        "0.011, 0.016, 0.021, 0.026", \
                        "0.012, 0.017, 0.022, 0.027", \
                        "0.013, 0.018, 0.023, 0.028");
                }
                rise_transition ("del_1_4_4") {
                    index_1("0.01, 0.02, 0.05, 0.12");
                    index_2("0.0005, 0.0011, 0.0026, 0.0061");
                    values("0.030, 0.040, 0.050, 0.060", \
                        "0.031, 0.041, 0.051, 0.061", \
                        "0.032, 0.042, 0.052, 0.062", \
                        "0.033, 0.043, 0.053, 0.063");
                }
                fall_transition ("del_1_4_4") {
                    index_1("0.01, 0.02, 0.05, 0.12");
                    index_2("0.0005, 0.0011, 0.0026, 0.0061");
                    values("0.015, 0.020, 0.025, 0.030", \
                        "0.016, 0.021, 0.026, 0.031", \
                        "0.017, 0.022, 0.027, 0.032", \
                        "0.018, 0.023, 0.028, 0.033");
                }
            }
        }
    }
}
