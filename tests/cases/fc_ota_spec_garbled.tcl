# Specification of the folded-cascode OTA and the sizer's choices per device.
set specification {
    vcore 1.8
    input_cm 1.2
    output_cm 0.9
    ibias_ua 10
    gain_db 60
    offset_mv 2.0
    corners signoff/fc_ota.limits.toml
    design_corner tt
}

# Currents in uA per device at rest. Each device gets a gm/ID, a finger width
# and a length from the tables; the mirrors fed from ibias share one density.
set method {
    tail_ua sixty
    cascode_ua 15
    cmfb_share_ua 10
    cmfb_tail_ua 10
    top_vsd 0.4
    sink_vds 0.3
    capacitor_um 32
    devices {
        mirror   {kind nfet width 2 length 2.0 gmid 15}
        input    {kind nfet width 5 length 2.0 gmid 20}
        top      {kind pfet width 5 length 2.0 gmid 12}
        top_cmfb {kind pfet width 5 length 2.0 gmid 12}
        pcascode {kind pfet width 5 length 0.5 gmid 15}
        ncascode {kind nfet width 2 length 0.5 gmid 15}
        cmfb     {kind nfet width 2 length 2.0 gmid 20}
        pbias    {kind pfet width 1 length 2.0}
        nbias    {kind nfet width 1 length 2.0}
    }
}
