library ("test_cells") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("test_inv") {
        pin ("A") {
            capacitance : 0.0040000000;
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("del_1_2_3") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0010000000, 0.0110000000, 0.0510000000");
                    values("0.1000000000, 0.1200000000, 0.2000000000", \
                        "0.3000000000, 0.3200000000, 0.4000000000");
                }
                cell_fall ("del_1_2_3") {
                    index_1("0.0100000000, 0.2000000000");
                    index_2("0.0010000000, 0.0110000000, 0.0510000000");
                    values("0.1000000000, 0.1100000000, 0.1500000000", \
                        "0.3000000000, 0.3400000000, 0.4200000000");
                }
            }
        }
    }
}
