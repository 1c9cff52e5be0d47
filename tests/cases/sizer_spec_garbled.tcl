set specification {
    swing_vppd 3.0
    load_ohm {100
}
set method {}
