# Written by studies/no_cy/bounds.tcl from e.tcl at steering 0.8, bounds not all held; do not edit.
# Widths are per finger in um, lengths in um, resistor lengths per segment.
set sizes {
    cell csc_driver
    ports {vdd vcore vss inp inn outp outn ibias}
    devices {
        M4 {kind nfet drain nt gate nt source vss body vss width 5.0 length 0.5 fingers 1}
        M5 {kind nfet drain tail gate nt source vss body vss width 5.0 length 0.5 fingers 118}
        M6 {kind nfet drain tail gate nt source vss body vss width 5.0 length 0.5 fingers 118}
        M7 {kind nfet drain x gate inn source tail body vss width 5.0 length 0.15 fingers 14}
        M8 {kind nfet drain xb gate inp source tail body vss width 5.0 length 0.15 fingers 14}
        M9 {kind nfet_iso drain y gate ibias source xb body xb width 2.0 length 0.15 fingers 20}
        M10 {kind nfet_iso drain yb gate ibias source x body x width 2.0 length 0.15 fingers 20}
        M11 {kind nfet drain z gate x source vss body vss width 7.0 length 0.15 fingers 37}
        M12 {kind nfet drain zb gate xb source vss body vss width 7.0 length 0.15 fingers 37}
        M13 {kind nfet_iso drain outn gate y source z body z width 7.0 length 0.15 fingers 37}
        M14 {kind nfet_iso drain outp gate yb source zb body zb width 7.0 length 0.15 fingers 37}
        RX {kind res_high_po plus vdd minus x body vss width 5.73 length 24.6 segments 2 arrangement parallel}
        RXB {kind res_high_po plus vdd minus xb body vss width 5.73 length 24.6 segments 2 arrangement parallel}
        RY {kind res_high_po plus vdd minus y body vss width 5.73 length 17.98 segments 3 arrangement parallel}
        RYB {kind res_high_po plus vdd minus yb body vss width 5.73 length 17.98 segments 3 arrangement parallel}
        RS {kind res_high_po plus y minus vss body vss width 5.73 length 24.68 segments 2 arrangement parallel}
        RSB {kind res_high_po plus yb minus vss body vss width 5.73 length 24.68 segments 2 arrangement parallel}
        RT {kind res_high_po plus vdd minus nt body vss width 0.69 length 37.65 segments 5 arrangement series}
        RB {kind res_high_po plus vdd minus ibias body vss width 1.41 length 23.68 segments 1 arrangement series}
        M10R {kind nfet_iso drain ibias gate ibias source xr body xr width 2.0 length 0.15 fingers 10}
        MDR {kind nfet drain xr gate xr source vss body vss width 7.0 length 0.15 fingers 1}
        MD {kind nfet drain x gate x source vss body vss width 7.0 length 0.15 fingers 2}
        MDB {kind nfet drain xb gate xb source vss body vss width 7.0 length 0.15 fingers 2}
        CN {kind cap_mim top x bottom outp width 8.5 length 8.5}
        CNB {kind cap_mim top xb bottom outn width 8.5 length 8.5}
        RPN {kind res_high_po plus vdd minus outn body vss width 5.73 length 11.07 segments 7 arrangement parallel}
        RPP {kind res_high_po plus vdd minus outp body vss width 5.73 length 11.07 segments 7 arrangement parallel}
    }
}

# Predictions of the sizer at every corner; the agreement study compares them
# with ngspice. gm is the model's internal value, gm_pin the value at the pins.
set predicted {
    mode csc
    product yes
    specification {
        swing_vppd 3.0
        load_ohm 100
        pullup_ohm 100
        load_pf 0.2
        source_ohm 50
        vdd 3.3
        vcore 1.8
        input_cm 1.2
        input_pp 0.5
        input_range 0.5
        ibias_ua 50
        ibias_tolerance 0.2
        cm_tolerance 0.1
        corners signoff/csc_driver.limits.toml
        supply_ma 70
        reserve_ma 3
        gain_db 14
        bandwidth_ghz 2.5
        pullup_ua_um 500
    }
    method {
        design_corner tt
        output_min_ma 1.0
        output_gmid 7
        mirror_ratio 18
        cascode_gmid 5
        z_top_margin 0.15
        z_floor_margin 0.1
        y_floor_margin 0.0
        cascode_length 0.15
        tail_margin 0.04
        tail_gmid 8
        tail_reference_ma 0.1
        replica_ua 200
        resistor_ua_um 400
        ry_floor_ma 3.0
        steering_low 0.5
        steering_high 0.8
        delay_ratio_max 1.5
        capacitor_side 8.5
        wiring_ff {x 315 y 240 z 495 out 370}
        reserve_ff {x 20 y 0 z 0 out 30}
        fixed_gate_capacitors 24
        fixed_gate_divider_ua 200
    }
    steering 0.8
    design_levels {
        out_high 3.25
        out_low 2.1332
        z_high 1.55
        z_low 0.38483
        y_high 2.1933
        y_low 1.3428
        x_high 1.0555
        x_low 0.64779
        x_q 0.89055
        i_min 0.001
        i_max 0.023337
        i_q 0.012168
        mirror_ratio 18.5
        steering 0.8
        load_ohm 50
        vb 1.6955
        r_y 363.82
        r_s 735.34
        gm10_r_y 1.8835
        vb_replica 1.7015
        i_tail 0.0065725
        r_x 733.19
        r_t 91278
        v_tail 0.24752
    }
    corners {
        tt {
            swing_vppd 3.0155
            supply_ma 54.811
            gain_db 16.004
            bandwidth_ghz 2.743
            x_rise_ps 98.353
            x_fall_ps 43.783
            delay_ratio 2.2464
            levels {low_out {x 1.1465 y 1.7041 z 0.5891 outn 1.5295 xb 0.7720 yb 2.2056 zb 1.4400 outp 3.0372 tail 0.2762 nt 0.7579 ibias 1.7032 current_ma 35.416} high_out {x 0.7720 y 2.2056 z 1.4400 outn 3.0372 xb 1.1465 yb 1.7041 zb 0.5891 outp 1.5295 tail 0.2762 nt 0.7579 ibias 1.7032 current_ma 5.256} rest {x 0.9233 y 2.0702 z 1.1569 outn 2.4909 xb 0.9233 yb 2.0702 zb 1.1569 outp 2.4909 tail 0.2593 nt 0.7579 ibias 1.7032 current_ma 16.184}}
            gm {low_out {M4 0.00033732 M5 0.036562 M6 0.036562 M7 0.010469 M8 0.027458 M9 0.014135 M10 0.00021621 M11 0.11519 M12 0.058269 M13 0.12043 M14 0.058916 M10R 0.0038489 MDR 0.0023777 MD 0.0067733 MDB 0.0023772} high_out {M4 0.00033732 M5 0.036562 M6 0.036562 M7 0.027458 M8 0.010469 M9 0.00021621 M10 0.014135 M11 0.058269 M12 0.11519 M13 0.058916 M14 0.12043 M10R 0.0038489 MDR 0.0023777 MD 0.0023772 MDB 0.0067733} rest {M4 0.00033732 M5 0.036209 M6 0.036209 M7 0.02364 M8 0.02364 M9 0.0071439 M10 0.0071439 M11 0.10044 M12 0.10044 M13 0.10189 M14 0.10189 M10R 0.0038489 MDR 0.0023777 MD 0.005162 MDB 0.005162}}
            gm_pin {low_out {M4 0.00033552 M5 0.036376 M6 0.036376 M7 0.010345 M8 0.026565 M9 0.013708 M10 0.00021611 M11 0.11082 M12 0.057242 M13 0.11588 M14 0.057874 M10R 0.0037849 MDR 0.0023131 MD 0.0065094 MDB 0.0023443} high_out {M4 0.00033552 M5 0.036376 M6 0.036376 M7 0.026565 M8 0.010345 M9 0.00021611 M10 0.013708 M11 0.057242 M12 0.11082 M13 0.057874 M14 0.11588 M10R 0.0037849 MDR 0.0023131 MD 0.0023443 MDB 0.0065094} rest {M4 0.00033552 M5 0.036025 M6 0.036025 M7 0.023004 M8 0.023004 M9 0.007036 M10 0.007036 M11 0.097363 M12 0.097363 M13 0.098749 M14 0.098749 M10R 0.0037849 MDR 0.0023131 MD 0.0050099 MDB 0.0050099}}
            branch_ma {bias 0.3286 RX 3.2421 RXB 3.2421 RY 3.3811 RYB 3.3811 RS 2.8153 RSB 2.8153 RT 0.0278 RPN 8.0931 RPP 8.0931 RB 0.2786}
        }
        tt_cold {
            swing_vppd 3.4278
            supply_ma 64.528
            gain_db 17.007
            bandwidth_ghz 3.1654
            x_rise_ps 83.423
            x_fall_ps 36.724
            delay_ratio 2.2717
            levels {low_out {x 1.1878 y 1.7226 z 0.5579 outn 1.3600 xb 0.8027 yb 2.2067 zb 1.4133 outp 3.0739 tail 0.2548 nt 0.7997 ibias 1.7694 current_ma 42.726} high_out {x 0.8027 y 2.2067 z 1.4133 outn 3.0739 xb 1.1878 yb 1.7226 zb 0.5579 outp 1.3600 tail 0.2548 nt 0.7997 ibias 1.7694 current_ma 4.980} rest {x 0.9548 y 2.0860 z 1.1408 outn 2.4560 xb 0.9548 yb 2.0860 zb 1.1408 outp 2.4560 tail 0.2378 nt 0.7997 ibias 1.7694 current_ma 18.588}}
            gm {low_out {M4 0.00043971 M5 0.047206 M6 0.047206 M7 0.012582 M8 0.033477 M9 0.016883 M10 8.8611e-05 M11 0.13597 M12 0.06782 M13 0.14072 M14 0.068911 M10R 0.0047085 MDR 0.0029755 MD 0.0079747 MDB 0.0027304} high_out {M4 0.00043971 M5 0.047206 M6 0.047206 M7 0.033477 M8 0.012582 M9 8.8611e-05 M10 0.016883 M11 0.06782 M12 0.13597 M13 0.068911 M14 0.14072 M10R 0.0047085 MDR 0.0029755 MD 0.0027304 MDB 0.0079747} rest {M4 0.00043971 M5 0.04682 M6 0.04682 M7 0.028735 M8 0.028735 M9 0.008409 M10 0.008409 M11 0.12413 M12 0.12413 M13 0.12632 M14 0.12632 M10R 0.0047085 MDR 0.0029755 MD 0.0064514 MDB 0.0064514}}
            gm_pin {low_out {M4 0.00043666 M5 0.046897 M6 0.046897 M7 0.012404 M8 0.032171 M9 0.016274 M10 8.8594e-05 M11 0.12993 M12 0.066447 M13 0.13451 M14 0.067503 M10R 0.0046129 MDR 0.0028761 MD 0.0076133 MDB 0.0026877} high_out {M4 0.00043666 M5 0.046897 M6 0.046897 M7 0.032171 M8 0.012404 M9 8.8594e-05 M10 0.016274 M11 0.066447 M12 0.12993 M13 0.067503 M14 0.13451 M10R 0.0046129 MDR 0.0028761 MD 0.0026877 MDB 0.0076133} rest {M4 0.00043666 M5 0.046514 M6 0.046514 M7 0.027799 M8 0.027799 M9 0.0082583 M10 0.0082583 M11 0.1195 M12 0.1195 M13 0.12156 M14 0.12156 M10R 0.0046129 MDR 0.0028761 MD 0.0062179 MDB 0.0062179}}
            branch_ma {bias 0.3718 RX 3.8548 RXB 3.8548 RY 4.0187 RYB 4.0187 RS 3.4183 RSB 3.4183 RT 0.0330 RPN 10.1480 RPP 10.1480 RB 0.3218}
        }
        tt_hot {
            swing_vppd 2.648
            supply_ma 47.007
            gain_db 15.199
            bandwidth_ghz 2.3828
            x_rise_ps 116.57
            x_fall_ps 51.82
            delay_ratio 2.2494
            levels {low_out {x 1.0900 y 1.6901 z 0.6357 outn 1.6807 xb 0.7261 yb 2.2006 zb 1.4766 outp 3.0047 tail 0.3042 nt 0.7084 ibias 1.6156 current_ma 29.676} high_out {x 0.7261 y 2.2006 z 1.4766 outn 3.0047 xb 1.0900 yb 1.6901 zb 0.6357 outp 1.6807 tail 0.3042 nt 0.7084 ibias 1.6156 current_ma 5.412} rest {x 0.8762 y 2.0508 z 1.1828 outn 2.5112 xb 0.8762 yb 2.0508 zb 1.1828 outp 2.5112 tail 0.2867 nt 0.7084 ibias 1.6156 current_ma 14.456}}
            gm {low_out {M4 0.00025439 M5 0.027953 M6 0.027953 M7 0.008582 M8 0.022563 M9 0.011732 M10 0.00044821 M11 0.095226 M12 0.051197 M13 0.10012 M14 0.051392 M10R 0.0030716 MDR 0.0019255 MD 0.0055611 MDB 0.0021041} high_out {M4 0.00025439 M5 0.027953 M6 0.027953 M7 0.022563 M8 0.008582 M9 0.00044821 M10 0.011732 M11 0.051197 M12 0.095226 M13 0.051392 M14 0.10012 M10R 0.0030716 MDR 0.0019255 MD 0.0021041 MDB 0.0055611} rest {M4 0.00025439 M5 0.027628 M6 0.027628 M7 0.019401 M8 0.019401 M9 0.0058294 M10 0.0058294 M11 0.082322 M12 0.082322 M13 0.083247 M14 0.083247 M10R 0.0030716 MDR 0.0019255 MD 0.0041645 MDB 0.0041645}}
            gm_pin {low_out {M4 0.00025336 M5 0.027845 M6 0.027845 M7 0.0084979 M8 0.021942 M9 0.01144 M10 0.00044776 M11 0.092209 M12 0.050399 M13 0.096949 M14 0.05059 M10R 0.0030309 MDR 0.0018824 MD 0.0053801 MDB 0.0020781} high_out {M4 0.00025336 M5 0.027845 M6 0.027845 M7 0.021942 M8 0.0084979 M9 0.00044776 M10 0.01144 M11 0.050399 M12 0.092209 M13 0.05059 M14 0.096949 M10R 0.0030309 MDR 0.0018824 MD 0.0020781 MDB 0.0053801} rest {M4 0.00025336 M5 0.027521 M6 0.027521 M7 0.018971 M8 0.018971 M9 0.0057577 M10 0.0057577 M11 0.08023 M12 0.08023 M13 0.081122 M14 0.081122 M10R 0.0030309 MDR 0.0018824 MD 0.0040638 MDB 0.0040638}}
            branch_ma {bias 0.2938 RX 2.7436 RXB 2.7436 RY 2.8526 RYB 2.8526 RS 2.3143 RSB 2.3143 RT 0.0235 RPN 6.5679 RPP 6.5679 RB 0.2438}
        }
        ss_cold {
            swing_vppd 3.3341
            supply_ma 62.076
            gain_db 16.631
            bandwidth_ghz 2.9375
            x_rise_ps 91.122
            x_fall_ps 40.283
            delay_ratio 2.262
            levels {low_out {x 1.2422 y 1.7323 z 0.5220 outn 1.4366 xb 0.8337 yb 2.2069 zb 1.3844 outp 3.1037 tail 0.2115 nt 0.8193 ibias 1.8452 current_ma 41.081} high_out {x 0.8337 y 2.2069 z 1.3844 outn 3.1037 xb 1.2422 yb 1.7323 zb 0.5220 outp 1.4366 tail 0.2115 nt 0.8193 ibias 1.8452 current_ma 4.328} rest {x 0.9921 y 2.0920 z 1.1135 outn 2.5411 xb 0.9921 yb 2.0920 zb 1.1135 outp 2.5411 tail 0.1959 nt 0.8193 ibias 1.8452 current_ma 16.731}}
            gm {low_out {M4 0.00043564 M5 0.045888 M6 0.045888 M7 0.012702 M8 0.03081 M9 0.015882 M10 5.9058e-05 M11 0.12334 M12 0.056861 M13 0.13014 M14 0.05758 M10R 0.0044622 MDR 0.0026806 MD 0.0073334 MDB 0.0025122} high_out {M4 0.00043564 M5 0.045888 M6 0.045888 M7 0.03081 M8 0.012702 M9 5.9058e-05 M10 0.015882 M11 0.056861 M12 0.12334 M13 0.05758 M14 0.13014 M10R 0.0044622 MDR 0.0026806 MD 0.0025122 MDB 0.0073334} rest {M4 0.00043564 M5 0.045392 M6 0.045392 M7 0.026834 M8 0.026834 M9 0.0077867 M10 0.0077867 M11 0.10836 M12 0.10836 M13 0.11052 M14 0.11052 M10R 0.0044622 MDR 0.0026806 MD 0.0057472 MDB 0.0057472}}
            gm_pin {low_out {M4 0.00043264 M5 0.045592 M6 0.045592 M7 0.012518 M8 0.029719 M9 0.01534 M10 5.905e-05 M11 0.11827 M12 0.055872 M13 0.12488 M14 0.056578 M10R 0.0043761 MDR 0.0025995 MD 0.0070286 MDB 0.0024757} high_out {M4 0.00043264 M5 0.045592 M6 0.045592 M7 0.029719 M8 0.012518 M9 5.905e-05 M10 0.01534 M11 0.055872 M12 0.11827 M13 0.056578 M14 0.12488 M10R 0.0043761 MDR 0.0025995 MD 0.0024757 MDB 0.0070286} rest {M4 0.00043264 M5 0.045099 M6 0.045099 M7 0.026027 M8 0.026027 M9 0.0076557 M10 0.0076557 M11 0.1048 M12 0.1048 M13 0.10685 M14 0.10685 M10R 0.0043761 MDR 0.0025995 MD 0.0055609 MDB 0.0055609}}
            branch_ma {bias 0.3583 RX 3.8008 RXB 3.8008 RY 4.0064 RYB 4.0064 RS 3.4347 RSB 3.4347 RT 0.0333 RPN 9.1419 RPP 9.1419 RB 0.3083}
        }
        ss_hot {
            swing_vppd 2.7572
            supply_ma 45.339
            gain_db 15.624
            bandwidth_ghz 2.306
            x_rise_ps 126.41
            x_fall_ps 57.263
            delay_ratio 2.2075
            levels {low_out {x 1.1396 y 1.6892 z 0.5882 outn 1.6978 xb 0.7495 yb 2.2030 zb 1.4585 outp 3.0763 tail 0.2740 nt 0.7284 ibias 1.6816 current_ma 29.389} high_out {x 0.7495 y 2.2030 z 1.4585 outn 3.0763 xb 1.1396 yb 1.6892 zb 0.5882 outp 1.6978 tail 0.2740 nt 0.7284 ibias 1.6816 current_ma 4.103} rest {x 0.9099 y 2.0557 z 1.1567 outn 2.5817 xb 0.9099 yb 2.0557 zb 1.1567 outp 2.5817 tail 0.2568 nt 0.7284 ibias 1.6816 current_ma 13.176}}
            gm {low_out {M4 0.00025289 M5 0.027187 M6 0.027187 M7 0.0083249 M8 0.02204 M9 0.01086 M10 0.00033013 M11 0.089176 M12 0.042642 M13 0.095756 M14 0.042819 M10R 0.0029373 MDR 0.0018891 MD 0.005299 MDB 0.0018894} high_out {M4 0.00025289 M5 0.027187 M6 0.027187 M7 0.02204 M8 0.0083249 M9 0.00033013 M10 0.01086 M11 0.042642 M12 0.089176 M13 0.042819 M14 0.095756 M10R 0.0029373 MDR 0.0018891 MD 0.0018894 MDB 0.005299} rest {M4 0.00025289 M5 0.026804 M6 0.026804 M7 0.019178 M8 0.019178 M9 0.0055655 M10 0.0055655 M11 0.077625 M12 0.077625 M13 0.079052 M14 0.079052 M10R 0.0029373 MDR 0.0018891 MD 0.0040229 MDB 0.0040229}}
            gm_pin {low_out {M4 0.00025188 M5 0.027082 M6 0.027082 M7 0.0082469 M8 0.02146 M9 0.010606 M10 0.00032988 M11 0.086489 M12 0.042086 M13 0.092888 M14 0.042261 M10R 0.0028999 MDR 0.0018482 MD 0.005136 MDB 0.0018687} high_out {M4 0.00025188 M5 0.027082 M6 0.027082 M7 0.02146 M8 0.0082469 M9 0.00032988 M10 0.010606 M11 0.042086 M12 0.086489 M13 0.042261 M14 0.092888 M10R 0.0028999 MDR 0.0018482 MD 0.0018687 MDB 0.005136} rest {M4 0.00025188 M5 0.0267 M6 0.0267 M7 0.018766 M8 0.018766 M9 0.0054989 M10 0.0054989 M11 0.075777 M12 0.075777 M13 0.077153 M14 0.077153 M10R 0.0028999 MDR 0.0018482 MD 0.0039302 MDB 0.0039302}}
            branch_ma {bias 0.2861 RX 2.7107 RXB 2.7107 RY 2.8470 RYB 2.8470 RS 2.3242 RSB 2.3242 RT 0.0237 RPN 5.9923 RPP 5.9923 RB 0.2361}
        }
        ff_cold {
            swing_vppd 3.2735
            supply_ma 66.659
            gain_db 16.45
            bandwidth_ghz 3.5978
            x_rise_ps 72.033
            x_fall_ps 30.866
            delay_ratio 2.3337
            levels {low_out {x 1.0894 y 1.7453 z 0.6602 outn 1.3522 xb 0.7643 yb 2.2054 zb 1.4448 outp 2.9890 tail 0.2997 nt 0.7800 ibias 1.6729 current_ma 42.854} high_out {x 0.7643 y 2.2054 z 1.4448 outn 2.9890 xb 1.0894 yb 1.7453 zb 0.6602 outp 1.3522 tail 0.2997 nt 0.7800 ibias 1.6729 current_ma 6.843} rest {x 0.8966 y 2.0781 z 1.1754 outn 2.2764 xb 0.8966 yb 2.0781 zb 1.1754 outp 2.2764 tail 0.2897 nt 0.7800 ibias 1.6729 current_ma 22.520}}
            gm {low_out {M4 0.00044357 M5 0.048516 M6 0.048516 M7 0.015085 M8 0.032366 M9 0.017702 M10 0.00026341 M11 0.1525 M12 0.10438 M13 0.15325 M14 0.1063 M10R 0.0050433 MDR 0.0035325 MD 0.0088324 MDB 0.0035438} high_out {M4 0.00044357 M5 0.048516 M6 0.048516 M7 0.032366 M8 0.015085 M9 0.00026341 M10 0.017702 M11 0.10438 M12 0.1525 M13 0.1063 M14 0.15325 M10R 0.0050433 MDR 0.0035325 MD 0.0035438 MDB 0.0088324} rest {M4 0.00044357 M5 0.048287 M6 0.048287 M7 0.028841 M8 0.028841 M9 0.0093206 M10 0.0093206 M11 0.15748 M12 0.15748 M13 0.15447 M14 0.15447 M10R 0.0050433 MDR 0.0035325 MD 0.007693 MDB 0.007693}}
            gm_pin {low_out {M4 0.00044046 M5 0.048195 M6 0.048195 M7 0.014822 M8 0.030976 M9 0.017042 M10 0.00026326 M11 0.14472 M12 0.10111 M13 0.14543 M14 0.10293 M10R 0.0049345 MDR 0.0033877 MD 0.008361 MDB 0.0034704} high_out {M4 0.00044046 M5 0.048195 M6 0.048195 M7 0.030976 M8 0.014822 M9 0.00026326 M10 0.017042 M11 0.10111 M12 0.14472 M13 0.10293 M14 0.14543 M10R 0.0049345 MDR 0.0033877 MD 0.0034704 MDB 0.008361} rest {M4 0.00044046 M5 0.047968 M6 0.047968 M7 0.027808 M8 0.027808 M9 0.0091398 M10 0.0091398 M11 0.14979 M12 0.14979 M13 0.14702 M14 0.14702 M10R 0.0049345 MDR 0.0033877 MD 0.0073476 MDB 0.0073476}}
            branch_ma {bias 0.3894 RX 3.9430 RXB 3.9430 RY 4.0372 RYB 4.0372 RS 3.3987 RSB 3.3987 RT 0.0328 RPN 12.2838 RPP 12.2838 RB 0.3394}
        }
        ff_hot {
            swing_vppd 2.1602
            supply_ma 48.065
            gain_db 13.095
            bandwidth_ghz 2.5247
            x_rise_ps 102.2
            x_fall_ps 46.489
            delay_ratio 2.1983
            levels {low_out {x 1.0229 y 1.7417 z 0.7517 outn 1.7720 xb 0.7229 yb 2.1920 zb 1.4643 outp 2.8521 tail 0.3215 nt 0.6884 ibias 1.5562 current_ma 27.978} high_out {x 0.7229 y 2.1920 z 1.4643 outn 2.8521 xb 1.0229 yb 1.7417 zb 0.7517 outp 1.7720 tail 0.3215 nt 0.6884 ibias 1.5562 current_ma 8.202} rest {x 0.8494 y 2.0460 z 1.1969 outn 2.3966 xb 0.8494 yb 2.0460 zb 1.1969 outp 2.3966 tail 0.3100 nt 0.6884 ibias 1.5562 current_ma 16.542}}
            gm {low_out {M4 0.00025571 M5 0.028223 M6 0.028223 M7 0.010027 M8 0.019976 M9 0.011957 M10 0.00085267 M11 0.097347 M12 0.068494 M13 0.10116 M14 0.067694 M10R 0.0031747 MDR 0.0019587 MD 0.0055933 MDB 0.0025326} high_out {M4 0.00025571 M5 0.028223 M6 0.028223 M7 0.019976 M8 0.010027 M9 0.00085267 M10 0.011957 M11 0.068494 M12 0.097347 M13 0.067694 M14 0.10116 M10R 0.0031747 MDR 0.0019587 MD 0.0025326 MDB 0.0055933} rest {M4 0.00025571 M5 0.028124 M6 0.028124 M7 0.017505 M8 0.017505 M9 0.0060204 M10 0.0060204 M11 0.089803 M12 0.089803 M13 0.089843 M14 0.089843 M10R 0.0031747 MDR 0.0019587 MD 0.0043127 MDB 0.0043127}}
            gm_pin {low_out {M4 0.00025467 M5 0.028113 M6 0.028113 M7 0.0099058 M8 0.019433 M9 0.01166 M10 0.0008511 M11 0.094084 M12 0.067014 M13 0.097722 M14 0.066242 M10R 0.0031318 MDR 0.0019117 MD 0.0053978 MDB 0.0024933} high_out {M4 0.00025467 M5 0.028113 M6 0.028113 M7 0.019433 M8 0.0099058 M9 0.0008511 M10 0.01166 M11 0.067014 M12 0.094084 M13 0.066242 M14 0.097722 M10R 0.0031318 MDR 0.0019117 MD 0.0024933 MDB 0.0053978} rest {M4 0.00025467 M5 0.028015 M6 0.028015 M7 0.017117 M8 0.017117 M9 0.0059447 M10 0.0059447 M11 0.087182 M12 0.087182 M13 0.08722 M14 0.08722 M10R 0.0031318 MDR 0.0019117 MD 0.0041985 MDB 0.0041985}}
            branch_ma {bias 0.3005 RX 2.7687 RXB 2.7687 RY 2.8581 RYB 2.8581 RS 2.3044 RSB 2.3044 RT 0.0233 RPN 7.5074 RPP 7.5074 RB 0.2505}
        }
        sf_cold {
            swing_vppd 3.401
            supply_ma 53.767
            gain_db 17.533
            bandwidth_ghz 3.1075
            x_rise_ps 92.444
            x_fall_ps 40.839
            delay_ratio 2.2636
            levels {low_out {x 1.1001 y 1.6340 z 0.5570 outn 1.3799 xb 0.7492 yb 2.2062 zb 1.4624 outp 3.0804 tail 0.3140 nt 0.7491 ibias 1.6512 current_ma 36.542} high_out {x 0.7492 y 2.2062 z 1.4624 outn 3.0804 xb 1.1001 yb 1.6340 zb 0.5570 outp 1.3799 tail 0.3140 nt 0.7491 ibias 1.6512 current_ma 4.180} rest {x 0.8925 y 2.0568 z 1.1706 outn 2.4601 xb 0.8925 yb 2.0568 zb 1.1706 outp 2.4601 tail 0.2909 nt 0.7491 ibias 1.6512 current_ma 15.985}}
            gm {low_out {M4 0.0003703 M5 0.040955 M6 0.040955 M7 0.0079484 M8 0.031192 M9 0.016201 M10 0.000166 M11 0.13524 M12 0.060096 M13 0.13997 M14 0.060778 M10R 0.00418 MDR 0.0027536 MD 0.0079084 MDB 0.0022402} high_out {M4 0.0003703 M5 0.040955 M6 0.040955 M7 0.031192 M8 0.0079484 M9 0.000166 M10 0.016201 M11 0.060096 M12 0.13524 M13 0.060778 M14 0.13997 M10R 0.00418 MDR 0.0027536 MD 0.0022402 MDB 0.0079084} rest {M4 0.0003703 M5 0.040669 M6 0.040669 M7 0.02563 M8 0.02563 M9 0.0080851 M10 0.0080851 M11 0.11897 M12 0.11897 M13 0.12037 M14 0.12037 M10R 0.00418 MDR 0.0027536 MD 0.0060156 MDB 0.0060156}}
            gm_pin {low_out {M4 0.00036812 M5 0.040725 M6 0.040725 M7 0.0078768 M8 0.030048 M9 0.015641 M10 0.00016593 M11 0.12937 M12 0.059012 M13 0.13391 M14 0.059682 M10R 0.0041043 MDR 0.0026684 MD 0.0075552 MDB 0.002211} high_out {M4 0.00036812 M5 0.040725 M6 0.040725 M7 0.030048 M8 0.0078768 M9 0.00016593 M10 0.015641 M11 0.059012 M12 0.12937 M13 0.059682 M14 0.13391 M10R 0.0041043 MDR 0.0026684 MD 0.002211 MDB 0.0075552} rest {M4 0.00036812 M5 0.040441 M6 0.040441 M7 0.024883 M8 0.024883 M9 0.0079467 M10 0.0079467 M11 0.11473 M12 0.11473 M13 0.11606 M14 0.11606 M10R 0.0041043 MDR 0.0026684 MD 0.0058125 MDB 0.0058125}}
            branch_ma {bias 0.3099 RX 2.9674 RXB 2.9674 RY 3.0875 RYB 3.0875 RS 2.5273 RSB 2.5273 RT 0.0253 RPN 7.5856 RPP 7.5856 RB 0.2599}
        }
        sf_hot {
            swing_vppd 2.5741
            supply_ma 58.777
            gain_db 14.373
            bandwidth_ghz 2.5506
            x_rise_ps 99.101
            x_fall_ps 43.308
            delay_ratio 2.2883
            levels {low_out {x 1.0998 y 1.7479 z 0.6748 outn 1.6347 xb 0.7310 yb 2.2002 zb 1.4685 outp 2.9218 tail 0.2968 nt 0.7058 ibias 1.5943 current_ma 35.116} high_out {x 0.7310 y 2.2002 z 1.4685 outn 2.9218 xb 1.0998 yb 1.7479 zb 0.6748 outp 1.6347 tail 0.2968 nt 0.7058 ibias 1.5943 current_ma 7.976} rest {x 0.8816 y 2.0572 z 1.1799 outn 2.4289 xb 0.8816 yb 2.0572 zb 1.1799 outp 2.4289 tail 0.2866 nt 0.7058 ibias 1.5943 current_ma 18.369}}
            gm {low_out {M4 0.00030491 M5 0.033113 M6 0.033113 M7 0.01294 M8 0.02384 M9 0.012715 M10 0.00058822 M11 0.10008 M12 0.064258 M13 0.10379 M14 0.064192 M10R 0.0036644 MDR 0.0021548 MD 0.0057808 MDB 0.0027718} high_out {M4 0.00030491 M5 0.033113 M6 0.033113 M7 0.02384 M8 0.01294 M9 0.00058822 M10 0.012715 M11 0.064258 M12 0.10008 M13 0.064192 M14 0.10379 M10R 0.0036644 MDR 0.0021548 MD 0.0027718 MDB 0.0057808} rest {M4 0.00030491 M5 0.032757 M6 0.032757 M7 0.021954 M8 0.021954 M9 0.0069411 M10 0.0069411 M11 0.090223 M12 0.090223 M13 0.090716 M14 0.090716 M10R 0.0036644 MDR 0.0021548 MD 0.0046086 MDB 0.0046086}}
            gm_pin {low_out {M4 0.00030344 M5 0.032959 M6 0.032959 M7 0.012751 M8 0.023129 M9 0.012373 M10 0.00058745 M11 0.096748 M12 0.063003 M13 0.10035 M14 0.062939 M10R 0.0036067 MDR 0.0021008 MD 0.0055847 MDB 0.0027269} high_out {M4 0.00030344 M5 0.032959 M6 0.032959 M7 0.023129 M8 0.012751 M9 0.00058745 M10 0.012373 M11 0.063003 M12 0.096748 M13 0.062939 M14 0.10035 M10R 0.0036067 MDR 0.0021008 MD 0.0027269 MDB 0.0055847} rest {M4 0.00030344 M5 0.032605 M6 0.032605 M7 0.021403 M8 0.021403 M9 0.0068394 M10 0.0068394 M11 0.087707 M12 0.087707 M13 0.088182 M14 0.088182 M10R 0.0036067 MDR 0.0021008 MD 0.0044852 MDB 0.0044852}}
            branch_ma {bias 0.3794 RX 3.6514 RXB 3.6514 RY 3.7834 RYB 3.7834 RS 3.0964 RSB 3.0964 RT 0.0314 RPN 9.6583 RPP 9.6583 RB 0.3294}
        }
        fs_cold {
            swing_vppd 3.3752
            supply_ma 51.22
            gain_db 17.947
            bandwidth_ghz 3.0193
            x_rise_ps 95.817
            x_fall_ps 43.47
            delay_ratio 2.2042
            levels {low_out {x 1.1735 y 1.6720 z 0.5314 outn 1.4457 xb 0.8102 yb 2.2069 zb 1.4072 outp 3.1333 tail 0.2587 nt 0.8096 ibias 1.8046 current_ma 35.290} high_out {x 0.8102 y 2.2069 z 1.4072 outn 3.1333 xb 1.1735 yb 1.6720 zb 0.5314 outp 1.4457 tail 0.2587 nt 0.8096 ibias 1.8046 current_ma 3.172} rest {x 0.9588 y 2.0842 z 1.1387 outn 2.5370 xb 0.9588 yb 2.0842 zb 1.1387 outp 2.5370 tail 0.2336 nt 0.8096 ibias 1.8046 current_ma 14.521}}
            gm {low_out {M4 0.00036398 M5 0.039205 M6 0.039205 M7 0.0068275 M8 0.031312 M9 0.015587 M10 9.1895e-05 M11 0.13082 M12 0.049242 M13 0.13757 M14 0.050323 M10R 0.0039654 MDR 0.0026704 MD 0.0077608 MDB 0.0018948} high_out {M4 0.00036398 M5 0.039205 M6 0.039205 M7 0.031312 M8 0.0068275 M9 9.1895e-05 M10 0.015587 M11 0.049242 M12 0.13082 M13 0.050323 M14 0.13757 M10R 0.0039654 MDR 0.0026704 MD 0.0018948 MDB 0.0077608} rest {M4 0.00036398 M5 0.03879 M6 0.03879 M7 0.025439 M8 0.025439 M9 0.0069758 M10 0.0069758 M11 0.11438 M12 0.11438 M13 0.11739 M14 0.11739 M10R 0.0039654 MDR 0.0026704 MD 0.0059092 MDB 0.0059092}}
            gm_pin {low_out {M4 0.00036186 M5 0.038992 M6 0.038992 M7 0.0067734 M8 0.030175 M9 0.015066 M10 9.1875e-05 M11 0.12526 M12 0.048508 M13 0.13171 M14 0.049574 M10R 0.0038973 MDR 0.0025901 MD 0.0074191 MDB 0.0018739} high_out {M4 0.00036186 M5 0.038992 M6 0.038992 M7 0.030175 M8 0.0067734 M9 9.1875e-05 M10 0.015066 M11 0.048508 M12 0.12526 M13 0.049574 M14 0.13171 M10R 0.0038973 MDR 0.0025901 MD 0.0018739 MDB 0.0074191} rest {M4 0.00036186 M5 0.03858 M6 0.03858 M7 0.024704 M8 0.024704 M9 0.0068715 M10 0.0068715 M11 0.11044 M12 0.11044 M13 0.11329 M14 0.11329 M10R 0.0038973 MDR 0.0025901 MD 0.0057132 MDB 0.0057132}}
            branch_ma {bias 0.2857 RX 2.8856 RXB 2.8856 RY 3.0195 RYB 3.0195 RS 2.5609 RSB 2.5609 RT 0.0247 RPN 6.8911 RPP 6.8911 RB 0.2357}
        }
        fs_hot {
            swing_vppd 2.621
            supply_ma 56.494
            gain_db 14.755
            bandwidth_ghz 2.4534
            x_rise_ps 105.06
            x_fall_ps 47.431
            delay_ratio 2.215
            levels {low_out {x 1.1848 y 1.7886 z 0.6405 outn 1.6679 xb 0.7951 yb 2.2038 zb 1.4153 outp 2.9784 tail 0.2423 nt 0.7651 ibias 1.7460 current_ma 34.417} high_out {x 0.7951 y 2.2038 z 1.4153 outn 2.9784 xb 1.1848 yb 1.7886 zb 0.6405 outp 1.6679 tail 0.2423 nt 0.7651 ibias 1.7460 current_ma 6.782} rest {x 0.9528 y 2.0870 z 1.1459 outn 2.4873 xb 0.9528 yb 2.0870 zb 1.1459 outp 2.4873 tail 0.2290 nt 0.7651 ibias 1.7460 current_ma 17.137}}
            gm {low_out {M4 0.00030069 M5 0.030699 M6 0.030699 M7 0.011623 M8 0.024244 M9 0.012045 M10 0.00033649 M11 0.096409 M12 0.058049 M13 0.10146 M14 0.058622 M10R 0.0034543 MDR 0.0020688 MD 0.0056778 MDB 0.0025665} high_out {M4 0.00030069 M5 0.030699 M6 0.030699 M7 0.024244 M8 0.011623 M9 0.00033649 M10 0.012045 M11 0.058049 M12 0.096409 M13 0.058622 M14 0.10146 M10R 0.0034543 MDR 0.0020688 MD 0.0025665 MDB 0.0056778} rest {M4 0.00030069 M5 0.030256 M6 0.030256 M7 0.021541 M8 0.021541 M9 0.0058962 M10 0.0058962 M11 0.086396 M12 0.086396 M13 0.08784 M14 0.08784 M10R 0.0034543 MDR 0.0020688 MD 0.0045001 MDB 0.0045001}}
            gm_pin {low_out {M4 0.00029926 M5 0.030558 M6 0.030558 M7 0.01147 M8 0.023545 M9 0.011737 M10 0.00033624 M11 0.093264 M12 0.057021 M13 0.098172 M14 0.05758 M10R 0.0034031 MDR 0.0020191 MD 0.0054885 MDB 0.0025281} high_out {M4 0.00029926 M5 0.030558 M6 0.030558 M7 0.023545 M8 0.01147 M9 0.00033624 M10 0.011737 M11 0.057021 M12 0.093264 M13 0.05758 M14 0.098172 M10R 0.0034031 MDR 0.0020191 MD 0.0025281 MDB 0.0054885} rest {M4 0.00029926 M5 0.030116 M6 0.030116 M7 0.021014 M8 0.021014 M9 0.0058224 M10 0.0058224 M11 0.084078 M12 0.084078 M13 0.085467 M14 0.085467 M10R 0.0034031 MDR 0.0020191 MD 0.0043825 MDB 0.0043825}}
            branch_ma {bias 0.3501 RX 3.5438 RXB 3.5438 RY 3.6926 RYB 3.6926 RS 3.1413 RSB 3.1413 RT 0.0307 RPN 9.0104 RPP 9.0104 RB 0.3001}
        }
    }
    bounds {
        stress {corner ss_cold value 1.771 limit 1.8499999999999999 sense max where {DS of M14 at the end of the input range}}
        tail_margin {corner fs_hot value 0.04808 limit 0.04 sense min where {VDS - VDSAT of M5 at the rest}}
        y_floor {corner fs_hot value 0.06755 limit 0.1 sense min where {Z above VDSAT11 at the end of the input range, 0.5 V}}
        output_saturation {corner ff_cold value 0.5589 limit 0.0 sense min where {VDS - VDSAT of M13 at the largest output current}}
        monotonic {corner tt value 1 limit 1 sense min where {DC transfer monotonic to +-0.5 V}}
        supply {corner ff_cold value 68.78 limit 67 sense max where {supply current at ibias x1.20, common mode -0.10 V}}
        resistor_density {corner ff_cold value 582.8 limit 500 sense max where {current per um of RPN}}
        gain {corner ff_hot value 13.1 limit 14 sense min where {gain at 100 MHz}}
        bandwidth {corner ss_hot value 2.306 limit 2.5 sense min where {upper -3 dB frequency}}
        delay_ratio {corner ff_cold value 2.334 limit 1.5 sense max where {slower over faster X time constant}}
        swing {corner ff_hot value 2.16 limit 2.0 sense min where {swing at the specified input}}
    }
    fixed_gate {
        corners {tt {level 2.4383 corner tt out_min 1.5295 vgs13 1.1149 vdsat13 0.2061 current_ma 35.416} tt_cold {level 2.3570 corner tt_cold out_min 1.3600 vgs13 1.1646 vdsat13 0.1676 current_ma 42.726} tt_hot {level 2.4897 corner tt_hot out_min 1.6807 vgs13 1.0544 vdsat13 0.2454 current_ma 29.676} ss_cold {level 2.4570 corner ss_cold out_min 1.4366 vgs13 1.2104 vdsat13 0.1900 current_ma 41.081} ss_hot {level 2.5330 corner ss_hot out_min 1.6978 vgs13 1.1010 vdsat13 0.2657 current_ma 29.389} ff_cold {level 2.3042 corner ff_cold out_min 1.3522 vgs13 1.0852 vdsat13 0.1331 current_ma 42.854} ff_hot {level 2.5315 corner ff_hot out_min 1.7720 vgs13 0.9900 vdsat13 0.2305 current_ma 27.978} sf_cold {level 2.2971 corner sf_cold out_min 1.3799 vgs13 1.0770 vdsat13 0.1598 current_ma 36.542} sf_hot {level 2.4466 corner sf_hot out_min 1.6347 vgs13 1.0731 vdsat13 0.2613 current_ma 35.116} fs_cold {level 2.4301 corner fs_cold out_min 1.4457 vgs13 1.1406 vdsat13 0.1562 current_ma 35.290} fs_hot {level 2.5524 corner fs_hot out_min 1.6679 vgs13 1.1481 vdsat13 0.2636 current_ma 34.417}}
        level 2.2971
        corner sf_cold
    }
}
