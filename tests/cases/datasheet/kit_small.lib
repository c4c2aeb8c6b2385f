/* ---------------------------------------------------------------
 * kit_small.lib : two majority cells in the kit's layout
 * --------------------------------------------------------------- */
library ("sky130_fd_sc_hd__tt_025C_1v80") {
    time_unit : "1ns";
    capacitive_load_unit(1.0000000000, "pf");
    cell ("sky130_fd_sc_hd__maj3_2") {
        area : 11.260800000;
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
        }
    }
    /* cell ("sky130_fd_sc_hd__maj3_1") { area : 1.0; } */
    cell ("sky130_fd_sc_hd__maj3_1") {
        area : 10.009600000;
        cell_footprint : "sky130_fd_sc_hd__maj3";
        pin ("X") {
            direction : "output";
            function : "(A&B) | (A&C) | (B&C)";
            sdf_cond : "{braced}";
        }
    }
}
