set sizes {
    cell bad
    ports {a b}
    devices {
        M1 {kind nfet drain a source b body b width 1 length 0.15 fingers 1}
    }
}
