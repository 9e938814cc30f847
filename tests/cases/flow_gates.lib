library ("cases") {
    cell ("sky130_fd_sc_hd__conb_1") {
        pg_pin ("VGND") { pg_type : "primary_ground"; }
        pin ("HI") { direction : "output"; }
        pin ("LO") { direction : "output"; }
    }
    cell ("sky130_fd_sc_hd__dfrtp_1") {
        pin ("CLK") { direction : "input"; }
        pin ("D") { direction : "input"; }
        pin ("RESET_B") { direction : "input"; }
        pin ("Q") { direction : "output"; }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pin ("A") { direction : "input"; }
        pin ("Y") { direction : "output"; }
    }
}
