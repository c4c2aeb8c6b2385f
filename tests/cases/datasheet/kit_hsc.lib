/* ---------------------------------------------------------------
 * kit_hsc.lib : kit cells of the kit controller and the NAND2
 * --------------------------------------------------------------- */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__and2b_1") {
        area : 7.507200000;
        pin ("X") {
            direction : "output";
            function : "(!A_N&B)";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.753600000;
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__maj3_1") {
        area : 10.009600000;
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
        }
    }
    cell ("sky130_fd_sc_hd__nand2_1") {
        area : 3.753600000;
        pin ("Y") {
            direction : "output";
            function : "(!A) | (!B)";
        }
    }
    cell ("sky130_fd_sc_hd__o21a_1") {
        area : 7.507200000;
        pin ("X") {
            direction : "output";
            function : "(A1&B1) | (A2&B1)";
        }
    }
}
