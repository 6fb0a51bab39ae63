/* ====================================================================== */
/* compare_stub.lib    small tables for the cell comparison tests         */
/* ====================================================================== */
/* Every table is flat in slew, so its figure at the reference point is   */
/* easy to read. The energies follow the kit's convention, half of C V^2  */
/* off each edge, so they move by 1.62 pJ/pF at 1.8 V.                   */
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
        }
        pin ("B") {
            direction : "input";
        }
        pin ("C") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            timing () {
                related_pin : "A";
                when : "(!B&C)";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.141, 0.141", "0.141, 0.141");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.199, 0.199", "0.199, 0.199");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.071, 0.071", "0.071, 0.071");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.061, 0.061", "0.061, 0.061");
                }
            }
            timing () {
                related_pin : "A";
                when : "(B&!C)";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.136, 0.136", "0.136, 0.136");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.205, 0.205", "0.205, 0.205");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.072, 0.072", "0.072, 0.072");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.062, 0.062", "0.062, 0.062");
                }
            }
            internal_power () {
                related_pin : "A";
                when : "(B&!C) | (!B&C)";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.00962, 0.0404", "0.00962, 0.0404");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.03738, 0.0066", "0.03738, 0.0066");
                }
            }
        }
    }
}
