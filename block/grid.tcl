# routing tracks and power grid shared by the routed block and the pin-access study

# tracks of the kit's technology LEF
proc otl12t_tracks {} {
    make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
    make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
    make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
    make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
    make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
}

# met1 rails under every row, met4 straps
proc otl12t_power {} {
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND
    define_pdn_grid -name grid -voltage_domains CORE -pins met4
    add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
    add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.8 -offset 4.6
    add_pdn_connect -grid grid -layers {met1 met4}
    pdngen
}
