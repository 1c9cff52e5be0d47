set sizes {
    cell bad
    ports {a b}
    devices {
        Q1 {kind npn collector a base b emitter b width 1 length 1}
    }
}
