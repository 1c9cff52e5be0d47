set sizes {
    cell small
    ports {vdd vss in out}
    devices {
        MA {kind nfet drain out gate in source vss body vss width 0 length 0.15 fingers 3}
        MB {kind nfet_iso drain vdd gate in source out body out width 1.0 length 0.15 fingers 1}
        RP {kind res_high_po plus vdd minus out body vss width 5.73 length 10 segments 3 arrangement parallel}
        RS {kind res_high_po plus in minus vss body vss width 1.41 length 20 segments 3 arrangement series}
        CA {kind cap_mim top in bottom out width 8.5 length 4}
    }
}
