/* Small cells for the structure reader */
library ("cases") {
    cell ("plain_buffer") {
        area : 1.0;
        dont_use : "true";
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.002;
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1;
            timing () {
                related_pin : "A";
                cell_rise ("scalar") {
                    values ("0.1");
                }
            }
        }
    }
    cell ("flop") {
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("D") {
            direction : "input";
        }
    }
    cell ("leakage_without_when") {
        leakage_power () {
            value : 0.001;
        }
        pin ("A") {
            direction : "input";
        }
    }
    cell ("pin_twice") {
        pin ("A") {
            direction : "input";
        }
        pin ("A") {
            direction : "input";
        }
    }
    cell ("pin_without_direction") {
        pin ("A") {
            clock : "false";
        }
    }
    cell ("pg_pin_without_voltage_name") {
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
    }
    cell ("twice") {
        pin ("A") {
            direction : "input";
        }
    }
    cell ("twice") {
        pin ("A") {
            direction : "input";
        }
    }
}
