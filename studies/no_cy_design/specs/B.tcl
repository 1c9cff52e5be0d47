# Specification of the driver and the choices of the method for the sizer.
set specification {
    swing_vppd 2.8
    load_ohm 100
    pullup_ohm 100
    load_pf 0.2
    source_ohm 50
    vdd 3.3
    vcore 1.8
    input_cm 1.2
    input_pp 0.5
    input_range 0.5
    stress_v 1.95
    ibias_ua 50
    ibias_tolerance 0.2
    cm_tolerance 0.1
    corners signoff/csc_driver.limits.toml
    supply_ma 70
    reserve_ma 3
    gain_db 14
    bandwidth_ghz 2.5
    pullup_ua_um 500
    tail_margin_v 0.1
}

set method {
    design_corner tt
    output_min_ma 1.0
    output_gmid 6
    mirror_ratio 18
    cascode_gmid 5
    z_top_margin 0.15
    z_floor_margin 0.1
    y_floor_margin 0.0
    cascode_length 0.15
    tail_margin 0.11
    tail_gmid 8
    resistor_ua_um 400
    ry_floor_ma 3.0
    steering_low 0.5
    steering_high 0.95
    delay_ratio_max 1.5
    capacitor_side 8.5
    wiring_ff {x 214 y 172 z 390 out 294}
    wiring_fingers 36
    output_source_ohm 2.2
    reserve_ff {x 20 y 0 z 0 out 30}
    fixed_gate_capacitors 24
    fixed_gate_divider_ua 200
}
