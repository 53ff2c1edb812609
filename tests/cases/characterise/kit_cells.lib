/* Characterise test library, in the kit's style: one cell of each kind the
   characteriser takes or refuses. A brace in a comment { must not count. */
library ("nokit_tt") {
    delay_model : "table_lookup";
    cell ("nokit__nor2_1") {
        area : 3.7536;
        cell_footprint : "nokit__nor2";
        leakage_power () {
            value : 0.001;
            when : "!A&!B";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "nwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "pwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            capacitance : 0.0023;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0024;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B)";
            max_capacitance : 0.0721;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("del_1_7_7") {
                    index_1 ("0.01, 0.1");
                    index_2 ("0.0005, 0.01");
                    values ("0.1, 0.2", \
                            "0.3, 0.4");
                }
            }
        }
    }
    cell ("nokit__dfxtp_1") {
        area : 20.0192;
        ff ("IQ", "IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pin ("CLK") {
            clock : "true";
            direction : "input";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("nokit__ebufn_1") {
        area : 10.0096;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "nwell";
        }
        pg_pin ("VPB") {
            pg_type : "pwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("TE_B") {
            direction : "input";
        }
        pin ("Z") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1;
            three_state : "TE_B";
        }
    }
    cell ("nokit__conb_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "nwell";
        }
        pg_pin ("VPB") {
            pg_type : "pwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("HI") {
            direction : "output";
            function : "1";
            max_capacitance : 0.1;
        }
    }
    cell ("nokit__inputiso0p_1") {
        area : 6.256;
        pg_pin ("KAPWR") {
            pg_type : "primary_power";
        }
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "nwell";
        }
        pg_pin ("VPB") {
            pg_type : "pwell";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            max_capacitance : 0.1;
        }
    }
    cell ("nokit__nofunction_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "nwell";
        }
        pg_pin ("VPB") {
            pg_type : "pwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            max_capacitance : 0.1;
        }
    }
    cell ("nokit__badload_1") {
        area : 3.7536;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
        }
        pg_pin ("VNB") {
            pg_type : "nwell";
        }
        pg_pin ("VPB") {
            pg_type : "pwell";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
        }
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            max_capacitance : "lots";
        }
    }
    cell ("nokit__unclosed_1") {
        area : 3.7536;
