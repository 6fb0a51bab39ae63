/* ====================================================================== */
/* compare_stub.lib    small tables for the cell comparison tests         */
/* ====================================================================== */
/* Every arc table is flat in slew, so its figure at the reference point  */
/* is easy to read. The arc energies follow the kit's convention, half of */
/* C V^2 off each edge, so they move by 1.62 pJ/pF at 1.8 V. The input    */
/* pins' own energies grow with slew, because a fed-back pin's energy is  */
/* read at the output's transition.                                       */
library ("compare_stub") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0, "pf");
    nom_voltage : 1.8;
    default_operating_conditions : "typical";
    operating_conditions ("typical") {
        process : 1.0;
        temperature : 25.0;
        voltage : 1.8;
    }
    input_threshold_pct_rise : 50.0;
    input_threshold_pct_fall : 50.0;
    output_threshold_pct_rise : 50.0;
    output_threshold_pct_fall : 50.0;
    slew_lower_threshold_pct_rise : 20.0;
    slew_lower_threshold_pct_fall : 20.0;
    slew_upper_threshold_pct_rise : 80.0;
    slew_upper_threshold_pct_fall : 80.0;
    slew_derate_from_library : 1.0;
    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("energy_2x2") {
        variable_1 : "input_transition_time";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }
    power_lut_template ("pin_energy_2") {
        variable_1 : "input_transition_time";
        index_1 ("1, 2");
    }
    cell ("stub_inv") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.070, 0.070", \
                            "0.070, 0.070");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.050, 0.050", "0.050, 0.050");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.064, 0.064", "0.064, 0.064");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.038, 0.038", "0.038, 0.038");
                }
            }
            internal_power () {
                related_pin : "A";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.01162, 0.0424", "0.01162, 0.0424");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.00238, -0.0284", "0.00238, -0.0284");
                }
            }
        }
    }
    cell ("stub_maj") {
        pin ("A") {
            direction : "input";
            capacitance : 0.005;
            internal_power () {
                rise_power ("pin_energy_2") {
                    index_1 ("0.01, 0.21");
                    values ("0.002, 0.002");
                }
                fall_power ("pin_energy_2") {
                    index_1 ("0.01, 0.21");
                    values ("0.005, 0.005");
                }
            }
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.004;
            internal_power () {
                rise_power ("pin_energy_2") {
                    index_1 ("0.01, 0.21");
                    values ("0.004, 0.006");
                }
                fall_power ("pin_energy_2") {
                    index_1 ("0.01, 0.21");
                    values ("0.002, 0.004");
                }
            }
        }
        pin ("C") {
            direction : "input";
            capacitance : 0.006;
            internal_power () {
                rise_power ("pin_energy_2") {
                    index_1 ("0.01, 0.21");
                    values ("0.003, 0.007");
                }
                fall_power ("pin_energy_2") {
                    index_1 ("0.01, 0.21");
                    values ("0.001, 0.003");
                }
            }
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            timing () {
                related_pin : "A";
                when : "(!B&C)";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.141, 0.191", "0.141, 0.191");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.201, 0.241", "0.201, 0.241");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.070, 0.120", "0.070, 0.120");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.060, 0.100", "0.060, 0.100");
                }
            }
            timing () {
                related_pin : "A";
                when : "(B&!C)";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.140, 0.190", "0.140, 0.190");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.202, 0.242", "0.202, 0.242");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.072, 0.122", "0.072, 0.122");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.062, 0.102", "0.062, 0.102");
                }
            }
            timing () {
                related_pin : "B";
                when : "(A&!C)";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.121, 0.171", "0.121, 0.171");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.301, 0.311", "0.301, 0.311");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.073, 0.123", "0.073, 0.123");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.063, 0.103", "0.063, 0.103");
                }
            }
            timing () {
                related_pin : "B";
                when : "(!A&C)";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.302, 0.312", "0.302, 0.312");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.171, 0.211", "0.171, 0.211");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.074, 0.124", "0.074, 0.124");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.064, 0.104", "0.064, 0.104");
                }
            }
            timing () {
                related_pin : "C";
                when : "(A&!B)";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.131, 0.181", "0.131, 0.181");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.303, 0.313", "0.303, 0.313");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.075, 0.125", "0.075, 0.125");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.065, 0.105", "0.065, 0.105");
                }
            }
            timing () {
                related_pin : "C";
                when : "(!A&B)";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.304, 0.314", "0.304, 0.314");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.181, 0.221", "0.181, 0.221");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.076, 0.126", "0.076, 0.126");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.066, 0.106", "0.066, 0.106");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "(B&!C) | (!B&C)";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.010, 0.0262", "0.010, 0.0262");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.030, 0.0138", "0.030, 0.0138");
                }
            }
            internal_power () {
                related_pin : "B";
                when : "(A&!C) | (!A&C)";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.011, 0.0272", "0.011, 0.0272");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.020, 0.0038", "0.020, 0.0038");
                }
            }
            internal_power () {
                related_pin : "C";
                when : "(A&!B) | (!A&B)";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.012, 0.0282", "0.012, 0.0282");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.009, 0.019");
                    values ("0.025, 0.0088", "0.025, 0.0088");
                }
            }
        }
    }
}
