set sizes {
    cell bad
    ports {a b}
    devices {
        R1 {kind res_high_po plus a minus b body b width 3.0 length 5 segments 1 arrangement series}
    }
}
