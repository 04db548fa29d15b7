# ----------------------------------------------------------------------------
# io.tcl : pin edges of telvane_ctrl
# ----------------------------------------------------------------------------
# chip side
set_io_pin_constraint -region left:* -pin_names {
    clk rst_n en range sel[2] sel[1] sel[0]
    trim[5] trim[4] trim[3] trim[2] trim[1] trim[0]
}

# analog side
set_io_pin_constraint -region right:* -pin_names {
    buf_en mux_en mux_sel[2] mux_sel[1] mux_sel[0] sup_vdd sup_18
    trim_code[5] trim_code[4] trim_code[3] trim_code[2] trim_code[1] trim_code[0]
}
