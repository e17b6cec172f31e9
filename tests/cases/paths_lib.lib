/* paths_lib.lib : small library for the paths tests, made-up tables */
library ("paths_case") {
    delay_model                   : "table_lookup";
    time_unit                     : "1ns";
    voltage_unit                  : "1V";
    current_unit                  : "1mA";
    leakage_power_unit            : "1nW";
    pulling_resistance_unit       : "1kohm";
    capacitive_load_unit (1, "pf");
    input_threshold_pct_rise      : 50;
    input_threshold_pct_fall      : 50;
    output_threshold_pct_rise     : 50;
    output_threshold_pct_fall     : 50;
    slew_lower_threshold_pct_rise : 20;
    slew_lower_threshold_pct_fall : 20;
    slew_upper_threshold_pct_rise : 80;
    slew_upper_threshold_pct_fall : 80;
    slew_derate_from_library      : 1;
    nom_process                   : 1;
    nom_voltage                   : 1.8;
    nom_temperature               : 25;
    lu_table_template ("case_2x2") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("0.05, 0.2");
        index_2 ("0.005, 0.02");
    }
    cell ("sky130_fd_sc_hd__clkinv_2") {
        area : 5.0;
        pin ("A") {
            direction   : "input";
            capacitance : 0.0045;
        }
        pin ("Y") {
            direction : "output";
            function  : "(!A)";
            timing () {
                related_pin  : "A";
                timing_type  : "combinational";
                timing_sense : "negative_unate";
                cell_rise ("case_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.030, 0.080", "0.050, 0.110");
                }
                rise_transition ("case_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.020, 0.070", "0.040, 0.090");
                }
                cell_fall ("case_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.025, 0.070", "0.045, 0.100");
                }
                fall_transition ("case_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.015, 0.060", "0.035, 0.080");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        area : 20.0;
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction   : "input";
            clock       : "true";
            capacitance : 0.0017;
        }
        pin ("D") {
            direction   : "input";
            capacitance : 0.0017;
        }
        pin ("Q") {
            direction : "output";
            function  : "IQ";
            timing () {
                related_pin  : "CLK";
                timing_type  : "rising_edge";
                timing_sense : "non_unate";
                cell_rise ("case_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.300, 0.360", "0.320, 0.390");
                }
                rise_transition ("case_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.040, 0.120", "0.050, 0.130");
                }
                cell_fall ("case_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.280, 0.320", "0.300, 0.345");
                }
                fall_transition ("case_2x2") {
                    index_1 ("0.05, 0.2");
                    index_2 ("0.005, 0.02");
                    values ("0.030, 0.090", "0.040, 0.100");
                }
            }
        }
    }
}
