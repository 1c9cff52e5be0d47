set sizes {
    cell fc_ota
    ports {vcore vss in out}
    devices {
        MA {kind pfet drain out gate in source vcore body vcore width 5 length 2.0 fingers 3}
        MB {kind nfet drain out gate in source vss body vss width 2 length 2.0 fingers 1}
    }
}
