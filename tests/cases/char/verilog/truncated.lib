library ("middle") {
    time_unit : "1ns";
    cell ("ovel_lv__inv_1") {
        pin ("A") {
            direction : "input";
        }
        pin ("Y") {
            direction : "output";
            function : "!A";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("table_3x3") {
                    index_1 ("1, 2, 4");
                    index_2 ("0.001, 0.002, 0.004");
                    values ("100, 101, 102", \
                            "110, 111, 112", \
                            "120, 121, 122");
                }
                cell_fall ("table_3x3") {
                    index_1 ("1, 2, 4");
                    index_2 ("0.001, 0.002, 0.004");
                    values ("200, 201, 202", \
                            "210, 211, 212", \
                            "220, 221, 222");
                }
            }
        }
    }
    cell ("ovel_lv__nor2_1") {
        pin ("Y") {
            direction : "output";
            function : "!(A|B)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                cell_rise ("table_3x3") {
                    values ("900, 901, 902", "910, 911, 912", "920, 921, 922");
                }
                cell_fall ("table_3x3") {
                    values ("990, 991, 992", "993, 994, 995", "996, 997, 998");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                when : "!B";
                cell_rise ("table_3x3") {
                    values ("300, 301, 302", "310, 311, 312", "320, 321, 322");
                }
                cell_fall ("table_3x3") {
                    values ("400, 401, 402", "410, 411, 412", "420, 421, 422");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_una