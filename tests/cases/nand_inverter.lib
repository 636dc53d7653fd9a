/* Test case written here: an inverter, a buffer and a NAND, values made up for the test */
library ("case") {
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    current_unit : "1mA" ;
    capacitive_load_unit (1, "pf") ;
    input_threshold_pct_rise : 50 ;
    input_threshold_pct_fall : 50 ;
    output_threshold_pct_rise : 50 ;
    output_threshold_pct_fall : 50 ;
    slew_lower_threshold_pct_rise : 20 ;
    slew_lower_threshold_pct_fall : 20 ;
    slew_upper_threshold_pct_rise : 80 ;
    slew_upper_threshold_pct_fall : 80 ;
    nom_voltage : 1.8 ;
    nom_temperature : 25 ;
    nom_process : 1 ;
    lu_table_template ("grid") {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("0.1, 1") ;
        index_2 ("0.01, 0.1") ;
    }
    cell ("case_inv") {
        area : 1 ;
        pin ("A") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("Y") {
            direction : output ;
            function : "!A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                rise_transition ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                cell_fall ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                fall_transition ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
            }
        }
    }
    cell ("case_buf") {
        area : 1 ;
        pin ("A") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("Y") {
            direction : output ;
            function : "A" ;
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                cell_rise ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                rise_transition ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                cell_fall ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                fall_transition ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
            }
        }
    }
    cell ("case_nand2") {
        area : 1 ;
        pin ("A") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("B") {
            direction : input ;
            capacitance : 0.002 ;
        }
        pin ("Y") {
            direction : output ;
            function : "!(A&B)" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                cell_rise ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                rise_transition ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                cell_fall ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                fall_transition ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : negative_unate ;
                cell_rise ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                rise_transition ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                cell_fall ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
                fall_transition ("grid") {
                    index_1 ("0.1, 1") ;
                    index_2 ("0.01, 0.1") ;
                    values ("0.1, 0.2", "0.3, 0.4") ;
                }
            }
        }
    }
}
