# Written by studies/no_cy_sizer/bounds.tcl from D.tcl at steering 0.95, bounds not all held; do not edit.
# Widths are per finger in um, lengths in um, resistor lengths per segment.
set sizes {
    cell csc_driver
    ports {vdd vcore vss inp inn outp outn ibias}
    devices {
        M4 {kind nfet drain nt gate nt source vss body vss width 5.0 length 0.5 fingers 1}
        M5 {kind nfet drain tail gate nt source vss body vss width 5.0 length 0.5 fingers 70}
        M6 {kind nfet drain tail gate nt source vss body vss width 5.0 length 0.5 fingers 70}
        M7 {kind nfet drain x gate inn source tail body vss width 5.0 length 0.15 fingers 28}
        M8 {kind nfet drain xb gate inp source tail body vss width 5.0 length 0.15 fingers 28}
        M9 {kind nfet_iso drain y gate ibias source xb body xb width 2.0 length 0.15 fingers 20}
        M10 {kind nfet_iso drain yb gate ibias source x body x width 2.0 length 0.15 fingers 20}
        M11 {kind nfet drain z gate x source vss body vss width 7.0 length 0.15 fingers 36}
        M12 {kind nfet drain zb gate xb source vss body vss width 7.0 length 0.15 fingers 36}
        M13 {kind nfet_iso drain outn gate y source z body z width 7.0 length 0.15 fingers 36}
        M14 {kind nfet_iso drain outp gate yb source zb body zb width 7.0 length 0.15 fingers 36}
        RX {kind res_high_po plus vdd minus x body vss width 5.73 length 30.09 segments 2 arrangement parallel}
        RXB {kind res_high_po plus vdd minus xb body vss width 5.73 length 30.09 segments 2 arrangement parallel}
        RY {kind res_high_po plus vdd minus y body vss width 5.73 length 18.08 segments 3 arrangement parallel}
        RYB {kind res_high_po plus vdd minus yb body vss width 5.73 length 18.08 segments 3 arrangement parallel}
        RS {kind res_high_po plus y minus vss body vss width 5.73 length 24.87 segments 2 arrangement parallel}
        RSB {kind res_high_po plus yb minus vss body vss width 5.73 length 24.87 segments 2 arrangement parallel}
        RT {kind res_high_po plus vdd minus nt body vss width 0.69 length 33.33 segments 4 arrangement series}
        RB {kind res_high_po plus vdd minus ibias body vss width 1.41 length 23.53 segments 1 arrangement series}
        M10R {kind nfet_iso drain ibias gate ibias source xr body xr width 2.0 length 0.15 fingers 10}
        MDR {kind nfet drain xr gate xr source vss body vss width 7.0 length 0.15 fingers 1}
        MD {kind nfet drain x gate x source vss body vss width 7.0 length 0.15 fingers 2}
        MDB {kind nfet drain xb gate xb source vss body vss width 7.0 length 0.15 fingers 2}
        CN {kind cap_mim top x bottom outp width 8.5 length 8.5}
        CNB {kind cap_mim top xb bottom outn width 8.5 length 8.5}
        RPN {kind res_high_po plus vdd minus outn body vss width 5.73 length 14.6 segments 9 arrangement parallel}
        RPP {kind res_high_po plus vdd minus outp body vss width 5.73 length 14.6 segments 9 arrangement parallel}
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
        tail_margin 0.11
        tail_gmid 8
        resistor_ua_um 400
        ry_floor_ma 3.0
        steering_low 0.5
        steering_high 0.95
        delay_ratio_max 2.5
        capacitor_side 8.5
        wiring_ff {x 214 y 172 z 390 out 294}
        wiring_fingers 36
        output_source_ohm 2.2
        reserve_ff {x 20 y 0 z 0 out 30}
        fixed_gate_capacitors 24
        fixed_gate_divider_ua 200
    }
    steering 0.95
    design_levels {
        out_high 3.25
        out_low 2.1606
        z_high 1.55
        z_low 0.38507
        y_high 2.1948
        y_low 1.3423
        x_high 1.0563
        x_low 0.64938
        x_q 0.8912
        i_min 0.001
        i_max 0.022788
        i_q 0.011894
        mirror_ratio 18
        steering 0.95
        load_ohm 50
        vb 1.6965
        r_y 365.61
        r_s 740.6
        gm10_r_y 1.8996
        vb_replica 1.7025
        i_tail 0.0054226
        r_x 888.43
        r_t 64886
        v_tail 0.32874
    }
    corners {
        tt {
            swing_vppd 2.9784
            supply_ma 51.884
            gain_db 16.052
            bandwidth_ghz 2.7331
            x_rise_ps 192.4
            x_fall_ps 97.2
            delay_ratio 1.9794
            levels {low_out {x 1.1483 y 1.6648 z 0.5582 outn 1.5862 xb 0.7601 yb 2.2071 zb 1.4540 outp 3.0754 tail 0.3740 nt 0.7868 ibias 1.7042 current_ma 34.281} high_out {x 0.7601 y 2.2071 z 1.4540 outn 3.0754 xb 1.1483 yb 1.6648 zb 0.5582 outp 1.5862 tail 0.3740 nt 0.7868 ibias 1.7042 current_ma 4.492} rest {x 0.9168 y 2.0575 z 1.1538 outn 2.5441 xb 0.9168 yb 2.0575 zb 1.1538 outp 2.5441 tail 0.3350 nt 0.7868 ibias 1.7042 current_ma 15.120}}
            gm {low_out {M4 0.00040959 M5 0.027083 M6 0.027083 M7 0.0040465 M8 0.041548 M9 0.014479 M10 0.0002127 M11 0.11124 M12 0.052282 M13 0.118 M14 0.052757 M10R 0.0038604 MDR 0.0023826 MD 0.0067795 MDB 0.0021297} high_out {M4 0.00040959 M5 0.027083 M6 0.027083 M7 0.041548 M8 0.0040465 M9 0.0002127 M10 0.014479 M11 0.052282 M12 0.11124 M13 0.052757 M14 0.118 M10R 0.0038604 MDR 0.0023826 MD 0.0021297 MDB 0.0067795} rest {M4 0.00040959 M5 0.026779 M6 0.026779 M7 0.030067 M8 0.030067 M9 0.0075786 M10 0.0075786 M11 0.096288 M12 0.096288 M13 0.09819 M14 0.09819 M10R 0.0038604 MDR 0.0023826 MD 0.0050753 MDB 0.0050753}}
            gm_pin {low_out {M4 0.00040693 M5 0.026914 M6 0.026914 M7 0.0040369 M8 0.040533 M9 0.01403 M10 0.0002126 M11 0.10701 M12 0.051435 M13 0.11354 M14 0.051897 M10R 0.003796 MDR 0.0023177 MD 0.0065151 MDB 0.0021034} high_out {M4 0.00040693 M5 0.026914 M6 0.026914 M7 0.040533 M8 0.0040369 M9 0.0002126 M10 0.01403 M11 0.051435 M12 0.10701 M13 0.051897 M14 0.11354 M10R 0.003796 MDR 0.0023177 MD 0.0021034 MDB 0.0065151} rest {M4 0.00040693 M5 0.026613 M6 0.026613 M7 0.02955 M8 0.02955 M9 0.0074565 M10 0.0074565 M11 0.093382 M12 0.093382 M13 0.095203 M14 0.095203 M10R 0.003796 MDR 0.0023177 MD 0.0049283 MDB 0.0049283}}
            branch_ma {bias 0.3301 RX 2.6821 RXB 2.6821 RY 3.3984 RYB 3.3984 RS 2.7777 RSB 2.7777 RT 0.0387 RPN 7.5610 RPP 7.5610 RB 0.2801}
        }
        tt_cold {
            swing_vppd 3.3718
            supply_ma 60.918
            gain_db 16.95
            bandwidth_ghz 3.1095
            x_rise_ps 165.8
            x_fall_ps 80.2
            delay_ratio 2.0673
            levels {low_out {x 1.1886 y 1.6797 z 0.5260 outn 1.4293 xb 0.7893 yb 2.2083 zb 1.4278 outp 3.1152 tail 0.3499 nt 0.8260 ibias 1.7703 current_ma 41.224} high_out {x 0.7893 y 2.2083 z 1.4278 outn 3.1152 xb 1.1886 yb 1.6797 zb 0.5260 outp 1.4293 tail 0.3499 nt 0.8260 ibias 1.7703 current_ma 4.073} rest {x 0.9471 y 2.0725 z 1.1384 outn 2.5203 xb 0.9471 yb 2.0725 zb 1.1384 outp 2.5203 tail 0.3096 nt 0.8260 ibias 1.7703 current_ma 17.183}}
            gm {low_out {M4 0.00053215 M5 0.034932 M6 0.034932 M7 0.0038244 M8 0.051581 M9 0.01731 M10 8.917e-05 M11 0.13139 M12 0.058562 M13 0.13822 M14 0.05977 M10R 0.004722 MDR 0.0029805 MD 0.0079762 MDB 0.0023371} high_out {M4 0.00053215 M5 0.034932 M6 0.034932 M7 0.051581 M8 0.0038244 M9 8.917e-05 M10 0.01731 M11 0.058562 M12 0.13139 M13 0.05977 M14 0.13822 M10R 0.004722 MDR 0.0029805 MD 0.0023371 MDB 0.0079762} rest {M4 0.00053215 M5 0.034566 M6 0.034566 M7 0.037711 M8 0.037711 M9 0.0090447 M10 0.0090447 M11 0.11892 M12 0.11892 M13 0.12188 M14 0.12188 M10R 0.004722 MDR 0.0029805 MD 0.0063346 MDB 0.0063346}}
            gm_pin {low_out {M4 0.00052767 M5 0.034652 M6 0.034652 M7 0.0038155 M8 0.050039 M9 0.016669 M10 8.9153e-05 M11 0.12555 M12 0.057503 M13 0.13212 M14 0.058687 M10R 0.0046258 MDR 0.0028808 MD 0.0076147 MDB 0.0023055} high_out {M4 0.00052767 M5 0.034652 M6 0.034652 M7 0.050039 M8 0.0038155 M9 8.9153e-05 M10 0.016669 M11 0.057503 M12 0.12555 M13 0.058687 M14 0.13212 M10R 0.0046258 MDR 0.0028808 MD 0.0023055 MDB 0.0076147} rest {M4 0.00052767 M5 0.03429 M6 0.03429 M7 0.036901 M8 0.036901 M9 0.0088708 M10 0.0088708 M11 0.11455 M12 0.11455 M13 0.11735 M14 0.11735 M10R 0.0046258 MDR 0.0028808 MD 0.0061095 MDB 0.0061095}}
            branch_ma {bias 0.3736 RX 3.1920 RXB 3.1920 RY 4.0425 RYB 4.0425 RS 3.3715 RSB 3.3715 RT 0.0460 RPN 9.3851 RPP 9.3851 RB 0.3236}
        }
        tt_hot {
            swing_vppd 2.5964
            supply_ma 44.543
            gain_db 15.052
            bandwidth_ghz 2.4101
            x_rise_ps 223.4
            x_fall_ps 117.4
            delay_ratio 1.9029
            levels {low_out {x 1.0898 y 1.6604 z 0.6140 outn 1.7358 xb 0.7176 yb 2.2019 zb 1.4869 outp 3.0339 tail 0.4051 nt 0.7408 ibias 1.6167 current_ma 28.649} high_out {x 0.7176 y 2.2019 z 1.4869 outn 3.0339 xb 1.0898 yb 1.6604 zb 0.6140 outp 1.7358 tail 0.4051 nt 0.7408 ibias 1.6167 current_ma 4.873} rest {x 0.8707 y 2.0398 z 1.1800 outn 2.5561 xb 0.8707 yb 2.0398 zb 1.1800 outp 2.5561 tail 0.3682 nt 0.7408 ibias 1.6167 current_ma 13.625}}
            gm {low_out {M4 0.00031256 M5 0.020864 M6 0.020864 M7 0.0043166 M8 0.032983 M9 0.011984 M10 0.00045822 M11 0.092156 M12 0.047538 M13 0.097906 M14 0.047697 M10R 0.0030812 MDR 0.0019294 MD 0.0055602 MDB 0.0019747} high_out {M4 0.00031256 M5 0.020864 M6 0.020864 M7 0.032983 M8 0.0043166 M9 0.00045822 M10 0.011984 M11 0.047538 M12 0.092156 M13 0.047697 M14 0.097906 M10R 0.0030812 MDR 0.0019294 MD 0.0019747 MDB 0.0055602} rest {M4 0.00031256 M5 0.020613 M6 0.020613 M7 0.023303 M8 0.023303 M9 0.006124 M10 0.006124 M11 0.079084 M12 0.079084 M13 0.080374 M14 0.080374 M10R 0.0030812 MDR 0.0019294 MD 0.0041041 MDB 0.0041041}}
            gm_pin {low_out {M4 0.00031102 M5 0.020764 M6 0.020764 M7 0.0043055 M8 0.032325 M9 0.011679 M10 0.00045775 M11 0.08924 M12 0.046832 M13 0.09481 M14 0.046988 M10R 0.0030403 MDR 0.0018861 MD 0.0053792 MDB 0.0019518} high_out {M4 0.00031102 M5 0.020764 M6 0.020764 M7 0.032325 M8 0.0043055 M9 0.00045775 M10 0.011679 M11 0.046832 M12 0.08924 M13 0.046988 M14 0.09481 M10R 0.0030403 MDR 0.0018861 MD 0.0019518 MDB 0.0053792} rest {M4 0.00031102 M5 0.020515 M6 0.020515 M7 0.022989 M8 0.022989 M9 0.0060445 M10 0.0060445 M11 0.0771 M12 0.0771 M13 0.078344 M14 0.078344 M10R 0.0030403 MDR 0.0018861 MD 0.0040063 MDB 0.0040063}}
            branch_ma {bias 0.2952 RX 2.2676 RXB 2.2676 RY 2.8628 RYB 2.8628 RS 2.2851 RSB 2.2851 RT 0.0327 RPN 6.1857 RPP 6.1857 RB 0.2452}
        }
        ss_cold {
            swing_vppd 3.3422
            supply_ma 59.007
            gain_db 17.062
            bandwidth_ghz 2.9244
            x_rise_ps 182.8
            x_fall_ps 90.2
            delay_ratio 2.0266
            levels {low_out {x 1.2503 y 1.6762 z 0.4702 outn 1.4790 xb 0.8151 yb 2.2086 zb 1.4047 outp 3.1501 tail 0.3108 nt 0.8462 ibias 1.8462 current_ma 40.170} high_out {x 0.8151 y 2.2086 z 1.4047 outn 3.1501 xb 1.2503 yb 1.6762 zb 0.4702 outp 1.4790 tail 0.3108 nt 0.8462 ibias 1.8462 current_ma 3.307} rest {x 0.9838 y 2.0785 z 1.1110 outn 2.6012 xb 0.9838 yb 2.0785 zb 1.1110 outp 2.6012 tail 0.2710 nt 0.8462 ibias 1.8462 current_ma 15.416}}
            gm {low_out {M4 0.00052614 M5 0.03424 M6 0.03424 M7 0.0036825 M8 0.048803 M9 0.016399 M10 4.7524e-05 M11 0.11825 M12 0.047077 M13 0.12768 M14 0.047598 M10R 0.0044742 MDR 0.002685 MD 0.0073542 MDB 0.0020494} high_out {M4 0.00052614 M5 0.03424 M6 0.03424 M7 0.048803 M8 0.0036825 M9 4.7524e-05 M10 0.016399 M11 0.047077 M12 0.11825 M13 0.047598 M14 0.12768 M10R 0.0044742 MDR 0.002685 MD 0.0020494 MDB 0.0073542} rest {M4 0.00052614 M5 0.033566 M6 0.033566 M7 0.036451 M8 0.036451 M9 0.0084192 M10 0.0084192 M11 0.10363 M12 0.10363 M13 0.10596 M14 0.10596 M10R 0.0044742 MDR 0.002685 MD 0.0056392 MDB 0.0056392}}
            gm_pin {low_out {M4 0.00052177 M5 0.033968 M6 0.033968 M7 0.0036745 M8 0.047452 M9 0.01582 M10 4.7519e-05 M11 0.11332 M12 0.046378 M13 0.12251 M14 0.04689 M10R 0.0043877 MDR 0.0026037 MD 0.0070476 MDB 0.002025} high_out {M4 0.00052177 M5 0.033968 M6 0.033968 M7 0.047452 M8 0.0036745 M9 4.7519e-05 M10 0.01582 M11 0.046378 M12 0.11332 M13 0.04689 M14 0.12251 M10R 0.0043877 MDR 0.0026037 MD 0.002025 MDB 0.0070476} rest {M4 0.00052177 M5 0.033301 M6 0.033301 M7 0.035704 M8 0.035704 M9 0.0082667 M10 0.0082667 M11 0.10028 M12 0.10028 M13 0.1025 M14 0.1025 M10R 0.0043877 MDR 0.0026037 MD 0.0054599 MDB 0.0054599}}
            branch_ma {bias 0.3599 RX 3.1483 RXB 3.1483 RY 4.0304 RYB 4.0304 RS 3.3878 RSB 3.3878 RT 0.0463 RPN 8.4276 RPP 8.4276 RB 0.3099}
        }
        ss_hot {
            swing_vppd 2.7023
            supply_ma 42.897
            gain_db 15.769
            bandwidth_ghz 2.3381
            x_rise_ps 240.8
            x_fall_ps 129.4
            delay_ratio 1.8609
            levels {low_out {x 1.1398 y 1.6549 z 0.5615 outn 1.7537 xb 0.7389 yb 2.2044 zb 1.4709 outp 3.1048 tail 0.3767 nt 0.7612 ibias 1.6827 current_ma 28.346} high_out {x 0.7389 y 2.2044 z 1.4709 outn 3.1048 xb 1.1398 yb 1.6549 zb 0.5615 outp 1.7537 tail 0.3767 nt 0.7612 ibias 1.6827 current_ma 3.578} rest {x 0.9029 y 2.0438 z 1.1538 outn 2.6291 xb 0.9029 yb 2.0438 zb 1.1538 outp 2.6291 tail 0.3375 nt 0.7612 ibias 1.6827 current_ma 12.297}}
            gm {low_out {M4 0.00030984 M5 0.020493 M6 0.020493 M7 0.0038228 M8 0.032899 M9 0.011091 M10 0.00033602 M11 0.085926 M12 0.038605 M13 0.093672 M14 0.038671 M10R 0.0029464 MDR 0.0018926 MD 0.0052995 MDB 0.00173} high_out {M4 0.00030984 M5 0.020493 M6 0.020493 M7 0.032899 M8 0.0038228 M9 0.00033602 M10 0.011091 M11 0.038605 M12 0.085926 M13 0.038671 M14 0.093672 M10R 0.0029464 MDR 0.0018926 MD 0.00173 MDB 0.0052995} rest {M4 0.00030984 M5 0.020211 M6 0.020211 M7 0.023601 M8 0.023601 M9 0.0058857 M10 0.0058857 M11 0.074389 M12 0.074389 M13 0.075882 M14 0.075882 M10R 0.0029464 MDR 0.0018926 MD 0.0039564 MDB 0.0039564}}
            gm_pin {low_out {M4 0.00030832 M5 0.020396 M6 0.020396 M7 0.0038142 M8 0.032261 M9 0.010825 M10 0.00033576 M11 0.08333 M12 0.038138 M13 0.090866 M14 0.038202 M10R 0.0029087 MDR 0.0018516 MD 0.0051365 MDB 0.0017127} high_out {M4 0.00030832 M5 0.020396 M6 0.020396 M7 0.032261 M8 0.0038142 M9 0.00033576 M10 0.010825 M11 0.038138 M12 0.08333 M13 0.038202 M14 0.090866 M10R 0.0029087 MDR 0.0018516 MD 0.0017127 MDB 0.0051365} rest {M4 0.00030832 M5 0.020115 M6 0.020115 M7 0.023288 M8 0.023288 M9 0.0058117 M10 0.0058117 M11 0.072646 M12 0.072646 M13 0.074085 M14 0.074085 M10R 0.0029087 MDR 0.0018516 MD 0.0038668 MDB 0.0038668}}
            branch_ma {bias 0.2874 RX 2.2418 RXB 2.2418 RY 2.8593 RYB 2.8593 RS 2.2939 RSB 2.2939 RT 0.0329 RPN 5.5889 RPP 5.5889 RB 0.2374}
        }
        ff_cold {
            swing_vppd 3.3168
            supply_ma 62.875
            gain_db 16.196
            bandwidth_ghz 3.4432
            x_rise_ps 142.4
            x_fall_ps 63.2
            delay_ratio 2.2532
            levels {low_out {x 1.0957 y 1.6947 z 0.6200 outn 1.4003 xb 0.7487 yb 2.2072 zb 1.4633 outp 3.0587 tail 0.3898 nt 0.8058 ibias 1.6738 current_ma 41.819} high_out {x 0.7487 y 2.2072 z 1.4633 outn 3.0587 xb 1.0957 yb 1.6947 zb 0.6200 outp 1.4003 tail 0.3898 nt 0.8058 ibias 1.6738 current_ma 5.312} rest {x 0.8903 y 2.0656 z 1.1750 outn 2.3464 xb 0.8903 yb 2.0656 zb 1.1750 outp 2.3464 tail 0.3595 nt 0.8058 ibias 1.6738 current_ma 20.991}}
            gm {low_out {M4 0.00053798 M5 0.035623 M6 0.035623 M7 0.0048887 M8 0.048957 M9 0.01826 M10 0.00022502 M11 0.14752 M12 0.087196 M13 0.15107 M14 0.088723 M10R 0.0050587 MDR 0.0035378 MD 0.008844 MDB 0.0028935} high_out {M4 0.00053798 M5 0.035623 M6 0.035623 M7 0.048957 M8 0.0048887 M9 0.00022502 M10 0.01826 M11 0.087196 M12 0.14752 M13 0.088723 M14 0.15107 M10R 0.0050587 MDR 0.0035378 MD 0.0028935 MDB 0.008844} rest {M4 0.00053798 M5 0.035338 M6 0.035338 M7 0.037771 M8 0.037771 M9 0.0099182 M10 0.0099182 M11 0.1521 M12 0.1521 M13 0.15196 M14 0.15196 M10R 0.0050587 MDR 0.0035378 MD 0.0075908 MDB 0.0075908}}
            gm_pin {low_out {M4 0.00053341 M5 0.035332 M6 0.035332 M7 0.0048739 M8 0.047383 M9 0.017555 M10 0.00022491 M11 0.14 M12 0.084828 M13 0.14331 M14 0.0863 M10R 0.0049493 MDR 0.0033925 MD 0.0083709 MDB 0.0028441} high_out {M4 0.00053341 M5 0.035332 M6 0.035332 M7 0.047383 M8 0.0048739 M9 0.00022491 M10 0.017555 M11 0.084828 M12 0.14 M13 0.0863 M14 0.14331 M10R 0.0049493 MDR 0.0033925 MD 0.0028441 MDB 0.0083709} rest {M4 0.00053341 M5 0.035051 M6 0.035051 M7 0.0369 M8 0.0369 M9 0.0097136 M10 0.0097136 M11 0.14474 M12 0.14474 M13 0.14461 M14 0.14461 M10R 0.0049493 MDR 0.0033925 MD 0.0072549 MDB 0.0072549}}
            branch_ma {bias 0.3913 RX 3.2629 RXB 3.2629 RY 4.0574 RYB 4.0574 RS 3.3539 RSB 3.3539 RT 0.0456 RPN 11.4555 RPP 11.4555 RB 0.3413}
        }
        ff_hot {
            swing_vppd 2.2258
            supply_ma 45.674
            gain_db 12.887
            bandwidth_ghz 2.5419
            x_rise_ps 200.4
            x_fall_ps 99
            delay_ratio 2.0242
            levels {low_out {x 1.0320 y 1.6931 z 0.7078 outn 1.7964 xb 0.7085 yb 2.1954 zb 1.4834 outp 2.9093 tail 0.4210 nt 0.7203 ibias 1.5573 current_ma 27.515} high_out {x 0.7085 y 2.1954 z 1.4834 outn 2.9093 xb 1.0320 yb 1.6931 zb 0.7078 outp 1.7964 tail 0.4210 nt 0.7203 ibias 1.5573 current_ma 7.150} rest {x 0.8436 y 2.0349 z 1.1960 outn 2.4474 xb 0.8436 yb 2.0349 zb 1.1960 outp 2.4474 tail 0.3955 nt 0.7203 ibias 1.5573 current_ma 15.602}}
            gm {low_out {M4 0.00031512 M5 0.0211 M6 0.0211 M7 0.0061176 M8 0.028701 M9 0.012524 M10 0.00075936 M11 0.094276 M12 0.062785 M13 0.099573 M14 0.062287 M10R 0.0031849 MDR 0.0019631 MD 0.0056323 MDB 0.002302} high_out {M4 0.00031512 M5 0.0211 M6 0.0211 M7 0.028701 M8 0.0061176 M9 0.00075936 M10 0.012524 M11 0.062785 M12 0.094276 M13 0.062287 M14 0.099573 M10R 0.0031849 MDR 0.0019631 MD 0.002302 MDB 0.0056323} rest {M4 0.00031512 M5 0.020976 M6 0.020976 M7 0.021179 M8 0.021179 M9 0.0063424 M10 0.0063424 M11 0.086449 M12 0.086449 M13 0.087218 M14 0.087218 M10R 0.0031849 MDR 0.0019631 MD 0.0042492 MDB 0.0042492}}
            gm_pin {low_out {M4 0.00031355 M5 0.020998 M6 0.020998 M7 0.0060949 M8 0.02814 M9 0.012197 M10 0.00075811 M11 0.091112 M12 0.061507 M13 0.096164 M14 0.061026 M10R 0.0031418 MDR 0.0019159 MD 0.0054338 MDB 0.0022694} high_out {M4 0.00031355 M5 0.020998 M6 0.020998 M7 0.02814 M8 0.0060949 M9 0.00075811 M10 0.012197 M11 0.061507 M12 0.091112 M13 0.061026 M14 0.096164 M10R 0.0031418 MDR 0.0019159 MD 0.0022694 MDB 0.0054338} rest {M4 0.00031355 M5 0.020875 M6 0.020875 M7 0.020896 M8 0.020896 M9 0.0062585 M10 0.0062585 M11 0.083955 M12 0.083955 M13 0.084687 M14 0.084687 M10R 0.0031418 MDR 0.0019159 MD 0.0041384 MDB 0.0041384}}
            branch_ma {bias 0.3018 RX 2.2885 RXB 2.2885 RY 2.8685 RYB 2.8685 RS 2.2752 RSB 2.2752 RT 0.0324 RPN 7.0756 RPP 7.0756 RB 0.2518}
        }
        sf_cold {
            swing_vppd 3.1398
            supply_ma 50.004
            gain_db 17.202
            bandwidth_ghz 3.0052
            x_rise_ps 178
            x_fall_ps 91.4
            delay_ratio 1.9475
            levels {low_out {x 1.0856 y 1.6285 z 0.5730 outn 1.5174 xb 0.7489 yb 2.2068 zb 1.4635 outp 3.0873 tail 0.4018 nt 0.7732 ibias 1.6520 current_ma 33.931} high_out {x 0.7489 y 2.2068 z 1.4635 outn 3.0873 xb 1.0856 yb 1.6285 zb 0.5730 outp 1.5174 tail 0.4018 nt 0.7732 ibias 1.6520 current_ma 4.050} rest {x 0.8879 y 2.0458 z 1.1669 outn 2.5107 xb 0.8879 yb 2.0458 zb 1.1669 outp 2.5107 tail 0.3562 nt 0.7732 ibias 1.6520 current_ma 15.024}}
            gm {low_out {M4 0.00045594 M5 0.030466 M6 0.030466 M7 0.0021096 M8 0.045626 M9 0.016228 M10 0.00025314 M11 0.13105 M12 0.058303 M13 0.13684 M14 0.058994 M10R 0.0041925 MDR 0.002759 MD 0.0078512 MDB 0.0022306} high_out {M4 0.00045594 M5 0.030466 M6 0.030466 M7 0.045626 M8 0.0021096 M9 0.00025314 M10 0.016228 M11 0.058303 M12 0.13105 M13 0.058994 M14 0.13684 M10R 0.0041925 MDR 0.002759 MD 0.0022306 MDB 0.0078512} rest {M4 0.00045594 M5 0.030138 M6 0.030138 M7 0.031968 M8 0.031968 M9 0.0084768 M10 0.0084768 M11 0.11435 M12 0.11435 M13 0.11647 M14 0.11647 M10R 0.0041925 MDR 0.002759 MD 0.0059313 MDB 0.0059313}}
            gm_pin {low_out {M4 0.00045264 M5 0.030253 M6 0.030253 M7 0.0021069 M8 0.044405 M9 0.015665 M10 0.000253 M11 0.12542 M12 0.057254 M13 0.13094 M14 0.057933 M10R 0.0041162 MDR 0.0026734 MD 0.0075034 MDB 0.0022017} high_out {M4 0.00045264 M5 0.030253 M6 0.030253 M7 0.044405 M8 0.0021069 M9 0.000253 M10 0.015665 M11 0.057254 M12 0.12542 M13 0.057933 M14 0.13094 M10R 0.0041162 MDR 0.0026734 MD 0.0022017 MDB 0.0075034} rest {M4 0.00045264 M5 0.02993 M6 0.02993 M7 0.03138 M8 0.03138 M9 0.0083241 M10 0.0083241 M11 0.11033 M12 0.11033 M13 0.11233 M14 0.11233 M10R 0.0041162 MDR 0.0026734 MD 0.0057338 MDB 0.0057338}}
            branch_ma {bias 0.3114 RX 2.4531 RXB 2.4531 RY 3.0988 RYB 3.0988 RS 2.4955 RSB 2.4955 RT 0.0352 RPN 7.1307 RPP 7.1307 RB 0.2614}
        }
        sf_hot {
            swing_vppd 2.7443
            supply_ma 56.581
            gain_db 14.702
            bandwidth_ghz 2.6131
            x_rise_ps 190.4
            x_fall_ps 94
            delay_ratio 2.0255
            levels {low_out {x 1.1216 y 1.6881 z 0.6060 outn 1.6173 xb 0.7091 yb 2.2040 zb 1.4949 outp 2.9895 tail 0.4089 nt 0.7419 ibias 1.5956 current_ma 35.471} high_out {x 0.7091 y 2.2040 z 1.4949 outn 2.9895 xb 1.1216 yb 1.6881 zb 0.6060 outp 1.6173 tail 0.4089 nt 0.7419 ibias 1.5956 current_ma 6.545} rest {x 0.8744 y 2.0456 z 1.1785 outn 2.4810 xb 0.8744 yb 2.0456 zb 1.1785 outp 2.4810 tail 0.3790 nt 0.7419 ibias 1.5956 current_ma 17.265}}
            gm {low_out {M4 0.00036777 M5 0.024475 M6 0.024475 M7 0.0071697 M8 0.036693 M9 0.013221 M10 0.00042672 M11 0.096639 M12 0.05696 M13 0.10214 M14 0.056959 M10R 0.0036751 MDR 0.0021588 MD 0.0058436 MDB 0.0024352} high_out {M4 0.00036777 M5 0.024475 M6 0.024475 M7 0.036693 M8 0.0071697 M9 0.00042672 M10 0.013221 M11 0.05696 M12 0.096639 M13 0.056959 M14 0.10214 M10R 0.0036751 MDR 0.0021588 MD 0.0024352 MDB 0.0058436} rest {M4 0.00036777 M5 0.024203 M6 0.024203 M7 0.028269 M8 0.028269 M9 0.0073288 M10 0.0073288 M11 0.086761 M12 0.086761 M13 0.087618 M14 0.087618 M10R 0.0036751 MDR 0.0021588 MD 0.0045441 MDB 0.0045441}}
            gm_pin {low_out {M4 0.00036564 M5 0.024337 M6 0.024337 M7 0.0071395 M8 0.035852 M9 0.01285 M10 0.00042631 M11 0.093368 M12 0.055947 M13 0.098731 M14 0.055946 M10R 0.0036171 MDR 0.0021046 MD 0.005643 MDB 0.0024005} high_out {M4 0.00036564 M5 0.024337 M6 0.024337 M7 0.035852 M8 0.0071395 M9 0.00042631 M10 0.01285 M11 0.055947 M12 0.093368 M13 0.055946 M14 0.098731 M10R 0.0036171 MDR 0.0021046 MD 0.0024005 MDB 0.005643} rest {M4 0.00036564 M5 0.024067 M6 0.024067 M7 0.027812 M8 0.027812 M9 0.0072159 M10 0.0072159 M11 0.084371 M12 0.084371 M13 0.085195 M14 0.085195 M10R 0.0036171 MDR 0.0021046 MD 0.0044241 MDB 0.0044241}}
            branch_ma {bias 0.3811 RX 3.0206 RXB 3.0206 RY 3.7991 RYB 3.7991 RS 3.0565 RSB 3.0565 RT 0.0436 RPN 9.0749 RPP 9.0749 RB 0.3311}
        }
        fs_cold {
            swing_vppd 3.0579
            supply_ma 47.06
            gain_db 17.551
            bandwidth_ghz 2.9262
            x_rise_ps 187.8
            x_fall_ps 98.8
            delay_ratio 1.9008
            levels {low_out {x 1.1536 y 1.6688 z 0.5549 outn 1.6084 xb 0.8104 yb 2.2077 zb 1.4079 outp 3.1373 tail 0.3434 nt 0.8334 ibias 1.8054 current_ma 32.199} high_out {x 0.8104 y 2.2077 z 1.4079 outn 3.1373 xb 1.1536 yb 1.6688 zb 0.5549 outp 1.6084 tail 0.3434 nt 0.8334 ibias 1.8054 current_ma 3.096} rest {x 0.9521 y 2.0710 z 1.1351 outn 2.5956 xb 0.9521 yb 2.0710 zb 1.1351 outp 2.5956 tail 0.2951 nt 0.8334 ibias 1.8054 current_ma 13.408}}
            gm {low_out {M4 0.00044835 M5 0.029388 M6 0.029388 M7 0.0016726 M8 0.045758 M9 0.015601 M10 0.00016639 M11 0.12677 M12 0.048027 M13 0.13442 M14 0.049092 M10R 0.0039779 MDR 0.0026759 MD 0.0076959 MDB 0.0018995} high_out {M4 0.00044835 M5 0.029388 M6 0.029388 M7 0.045758 M8 0.0016726 M9 0.00016639 M10 0.015601 M11 0.048027 M12 0.12677 M13 0.049092 M14 0.13442 M10R 0.0039779 MDR 0.0026759 MD 0.0018995 MDB 0.0076959} rest {M4 0.00044835 M5 0.029013 M6 0.029013 M7 0.031602 M8 0.031602 M9 0.0075052 M10 0.0075052 M11 0.10906 M12 0.10906 M13 0.11283 M14 0.11283 M10R 0.0039779 MDR 0.0026759 MD 0.0057762 MDB 0.0057762}}
            gm_pin {low_out {M4 0.00044516 M5 0.029189 M6 0.029189 M7 0.0016709 M8 0.044549 M9 0.015079 M10 0.00016633 M11 0.12145 M12 0.047309 M13 0.12874 M14 0.04836 M10R 0.0039094 MDR 0.0025953 MD 0.0073604 MDB 0.0018785} high_out {M4 0.00044516 M5 0.029189 M6 0.029189 M7 0.044549 M8 0.0016709 M9 0.00016633 M10 0.015079 M11 0.047309 M12 0.12145 M13 0.04836 M14 0.12874 M10R 0.0039094 MDR 0.0025953 MD 0.0018785 MDB 0.0073604} rest {M4 0.00044516 M5 0.028818 M6 0.028818 M7 0.031031 M8 0.031031 M9 0.0073846 M10 0.0073846 M11 0.10538 M12 0.10538 M13 0.10896 M14 0.10896 M10R 0.0039094 MDR 0.0025953 MD 0.0055887 MDB 0.0055887}}
            branch_ma {bias 0.2870 RX 2.3877 RXB 2.3877 RY 3.0364 RYB 3.0364 RS 2.5263 RSB 2.5263 RT 0.0344 RPN 6.3640 RPP 6.3640 RB 0.2370}
        }
        fs_hot {
            swing_vppd 2.7034
            supply_ma 53.449
            gain_db 14.84
            bandwidth_ghz 2.5145
            x_rise_ps 204.4
            x_fall_ps 104.4
            delay_ratio 1.9579
            levels {low_out {x 1.1964 y 1.7239 z 0.5791 outn 1.6944 xb 0.7700 yb 2.2060 zb 1.4427 outp 3.0461 tail 0.3499 nt 0.8008 ibias 1.7472 current_ma 33.846} high_out {x 0.7700 y 2.2060 z 1.4427 outn 3.0461 xb 1.1964 yb 1.7239 zb 0.5791 outp 1.6944 tail 0.3499 nt 0.8008 ibias 1.7472 current_ma 5.352} rest {x 0.9403 y 2.0696 z 1.1450 outn 2.5576 xb 0.9403 yb 2.0696 zb 1.1450 outp 2.5576 tail 0.3164 nt 0.8008 ibias 1.7472 current_ma 15.650}}
            gm {low_out {M4 0.00036304 M5 0.023483 M6 0.023483 M7 0.0063847 M8 0.037445 M9 0.012657 M10 0.00028601 M11 0.09259 M12 0.049997 M13 0.099671 M14 0.050583 M10R 0.0034649 MDR 0.0020727 MD 0.0057087 MDB 0.002183} high_out {M4 0.00036304 M5 0.023483 M6 0.023483 M7 0.037445 M8 0.0063847 M9 0.00028601 M10 0.012657 M11 0.049997 M12 0.09259 M13 0.050583 M14 0.099671 M10R 0.0034649 MDR 0.0020727 MD 0.002183 MDB 0.0057087} rest {M4 0.00036304 M5 0.023144 M6 0.023144 M7 0.027383 M8 0.027383 M9 0.0065097 M10 0.0065097 M11 0.082323 M12 0.082323 M13 0.084111 M14 0.084111 M10R 0.0034649 MDR 0.0020727 MD 0.0043905 MDB 0.0043905}}
            gm_pin {low_out {M4 0.00036095 M5 0.023353 M6 0.023353 M7 0.0063608 M8 0.036623 M9 0.012316 M10 0.00028582 M11 0.089536 M12 0.049213 M13 0.096431 M14 0.049787 M10R 0.0034134 MDR 0.0020229 MD 0.0055172 MDB 0.0021551} high_out {M4 0.00036095 M5 0.023353 M6 0.023353 M7 0.036623 M8 0.0063608 M9 0.00028582 M10 0.012316 M11 0.049213 M12 0.089536 M13 0.049787 M14 0.096431 M10R 0.0034134 MDR 0.0020229 MD 0.0021551 MDB 0.0055172} rest {M4 0.00036095 M5 0.023016 M6 0.023016 M7 0.026956 M8 0.026956 M9 0.0064198 M10 0.0064198 M11 0.080162 M12 0.080162 M13 0.081885 M14 0.081885 M10R 0.0034134 MDR 0.0020229 MD 0.0042786 MDB 0.0042786}}
            branch_ma {bias 0.3517 RX 2.9386 RXB 2.9386 RY 3.7263 RYB 3.7263 RS 3.0924 RSB 3.0924 RT 0.0426 RPN 8.2261 RPP 8.2261 RB 0.3017}
        }
    }
    bounds {
        stress {corner ss_cold value 1.76 limit 1.8499999999999999 sense max where {DS of M14 at the end of the input range}}
        tail_margin {corner fs_hot value 0.11 limit 0.1 sense min where {VDS - VDSAT of M5 at the rest}}
        y_floor {corner fs_hot value 0.1575 limit 0.1 sense min where {Z above VDSAT11 at the end of the input range, 0.5 V}}
        output_saturation {corner ff_cold value 0.6487 limit 0.0 sense min where {VDS - VDSAT of M13 at the largest output current}}
        monotonic {corner tt value 1 limit 1 sense min where {DC transfer monotonic to +-0.5 V}}
        supply {corner ff_cold value 63.99 limit 67 sense max where {supply current at ibias x1.20, common mode -0.10 V}}
        resistor_density {corner ff_cold value 442.5 limit 500 sense max where {current per um of RPN}}
        gain {corner ff_hot value 12.89 limit 14 sense min where {gain at 100 MHz}}
        bandwidth {corner ss_hot value 2.338 limit 2.5 sense min where {upper -3 dB frequency}}
        delay_ratio {corner ff_cold value 2.253 limit 2.5 sense max where {slower over faster X time constant}}
        swing {corner ff_hot value 2.226 limit 2.0 sense min where {swing at the specified input}}
    }
    fixed_gate {
        corners {tt {level 2.4888 corner tt out_min 1.5862 vgs13 1.1066 vdsat13 0.2040 current_ma 34.281} tt_cold {level 2.4172 corner tt_cold out_min 1.4293 vgs13 1.1536 vdsat13 0.1657 current_ma 41.224} tt_hot {level 2.5393 corner tt_hot out_min 1.7358 vgs13 1.0464 vdsat13 0.2428 current_ma 28.649} ss_cold {level 2.4958 corner ss_cold out_min 1.4790 vgs13 1.2060 vdsat13 0.1892 current_ma 40.170} ss_hot {level 2.5837 corner ss_hot out_min 1.7537 vgs13 1.0934 vdsat13 0.2633 current_ma 28.346} ff_cold {level 2.3435 corner ff_cold out_min 1.4003 vgs13 1.0748 vdsat13 0.1316 current_ma 41.819} ff_hot {level 2.5529 corner ff_hot out_min 1.7964 vgs13 0.9853 vdsat13 0.2288 current_ma 27.515} sf_cold {level 2.4170 corner sf_cold out_min 1.5174 vgs13 1.0554 vdsat13 0.1558 current_ma 33.931} sf_hot {level 2.4357 corner sf_hot out_min 1.6173 vgs13 1.0821 vdsat13 0.2638 current_ma 35.471} fs_cold {level 2.5716 corner fs_cold out_min 1.6084 vgs13 1.1139 vdsat13 0.1507 current_ma 32.199} fs_hot {level 2.5767 corner fs_hot out_min 1.6944 vgs13 1.1448 vdsat13 0.2626 current_ma 33.846}}
        level 2.3435
        corner ff_cold
    }
}
