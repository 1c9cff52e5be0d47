set predicted {
    specification {vdd 3.3 vcore 1.8 ibias_ua 50 load_ohm 100 input_cm 1.2 input_pp 0.5}
    corners {
        tt {
            gain_db 20.0
            bandwidth_ghz 2.5
            levels {
                low_out {x 1.05 y 1.59 z 0.56 outn 1.37 xb 0.72 yb 2.16 zb 1.44 outp 3.08 tail 0.37 nt 0.8 ibias 1.9 current_ma 38.6}
                high_out {x 0.72 y 2.16 z 1.44 outn 3.08 xb 1.05 yb 1.59 zb 0.56 outp 1.37 tail 0.37 nt 0.8 ibias 1.9 current_ma 2.0}
                rest {x 0.9 y 1.93 z 1.03 outn 2.2 xb 0.9 yb 1.93 zb 1.03 outp 2.2 tail 0.37 nt 0.8 ibias 1.9 current_ma 20}
            }
            gm {
                low_out {M7 0.001101 M13 0.1099}
                high_out {M7 0.001099 M13 0.0899}
                rest {M7 0.05 M13 0.12}
            }
        }
    }
}
