/* ====================================================================== */
/* compare_lat_1.lib    stand-in lat_1 for the latch comparison tests     */
/* ====================================================================== */
/* Arc tables are flat in slew. Energies follow our convention, the whole */
/* of C V^2 off a rise, so rise and fall grow alike with the load. The    */
/* constraint tables put the related pin first and give each pin its own  */
/* index, so that axes read the wrong way round give other figures.       */
library ("compare_lat_1") {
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
    lu_table_template ("constraint_2x2") {
        variable_1 : "related_pin_transition";
        variable_2 : "constrained_pin_transition";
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
    cell ("lat_1") {
        area : 20.0;
        latch ("IQ", "IQN") {
            enable : "G";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
            capacitance : 0.002;
            internal_power () {
                rise_power ("pin_energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.002, 0.002");
                }
                fall_power ("pin_energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.003, 0.003");
                }
            }
            timing () {
                related_pin : "G";
                timing_type : "setup_falling";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.02, 0.2");
                    values ("0.040, 0.060", "0.050, 0.070");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.02, 0.2");
                    values ("0.030, 0.050", "0.040, 0.060");
                }
            }
            timing () {
                related_pin : "G";
                timing_type : "hold_falling";
                rise_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.02, 0.2");
                    values ("-0.020, -0.010", "-0.010, 0.000");
                }
                fall_constraint ("constraint_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.02, 0.2");
                    values ("0.010, 0.020", "0.020, 0.030");
                }
            }
        }
        pin ("G") {
            direction : "input";
            capacitance : 0.0025;
            internal_power () {
                rise_power ("pin_energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.004, 0.004");
                }
                fall_power ("pin_energy_2") {
                    index_1 ("0.01, 0.1");
                    values ("0.005, 0.005");
                }
            }
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
            timing () {
                related_pin : "D";
                when : "G";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.120, 0.120", "0.120, 0.120");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.130, 0.130", "0.130, 0.130");
                }
            }
            timing () {
                related_pin : "G";
                timing_type : "rising_edge";
                cell_rise ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.140, 0.140", "0.140, 0.140");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.150, 0.150", "0.150, 0.150");
                }
            }
            internal_power () {
                related_pin : "D";
                rise_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.020, 0.039", "0.020, 0.039");
                }
                fall_power ("energy_2x2") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.001, 0.02");
                    values ("0.030, 0.049", "0.030, 0.049");
                }
            }
        }
    }
}
