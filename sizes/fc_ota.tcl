# Written by sizer/fc_ota.tcl from sizer/specs/fc_ota.tcl; edit the specification and run the sizer again.
# Widths are per finger in um, lengths in um.
set sizes {
    cell fc_ota
    ports {vcore vss inp inn outp outn vcm ibias sensep sensen}
    devices {
        MB    {kind nfet drain ibias gate ibias source vss body vss width 2 length 2.0 fingers 8}
        MT    {kind nfet drain tail gate ibias source vss body vss width 2 length 2.0 fingers 48}
        MN1   {kind nfet drain s1 gate ibias source vss body vss width 2 length 2.0 fingers 12}
        MN2   {kind nfet drain s2 gate ibias source vss body vss width 2 length 2.0 fingers 12}
        MTA   {kind nfet drain ta gate ibias source vss body vss width 2 length 2.0 fingers 8}
        MTB   {kind nfet drain tb gate ibias source vss body vss width 2 length 2.0 fingers 8}
        MBP   {kind nfet drain bp gate ibias source vss body vss width 2 length 2.0 fingers 8}
        MBPC  {kind nfet drain bpc gate ibias source vss body vss width 2 length 2.0 fingers 8}
        M1    {kind nfet drain f1 gate inp source tail body vss width 5 length 2.0 fingers 20}
        M2    {kind nfet drain f2 gate inn source tail body vss width 5 length 2.0 fingers 20}
        MP1   {kind pfet drain f1 gate bp source vcore body vcore width 5 length 2.0 fingers 28}
        MP2   {kind pfet drain f2 gate bp source vcore body vcore width 5 length 2.0 fingers 28}
        MPB   {kind pfet drain bp gate bp source vcore body vcore width 5 length 2.0 fingers 8}
        MPBN  {kind pfet drain bnc gate bp source vcore body vcore width 5 length 2.0 fingers 8}
        MPF1  {kind pfet drain f1 gate cmfb source vcore body vcore width 5 length 2.0 fingers 6}
        MPF2  {kind pfet drain f2 gate cmfb source vcore body vcore width 5 length 2.0 fingers 6}
        MPD   {kind pfet drain cmfb gate cmfb source vcore body vcore width 5 length 2.0 fingers 6}
        MPC1  {kind pfet drain outn gate bpc source f1 body vcore width 5 length 0.5 fingers 6}
        MPC2  {kind pfet drain outp gate bpc source f2 body vcore width 5 length 0.5 fingers 6}
        MNC1  {kind nfet drain outn gate bnc source s1 body vss width 2 length 0.5 fingers 2}
        MNC2  {kind nfet drain outp gate bnc source s2 body vss width 2 length 0.5 fingers 2}
        MPBC  {kind pfet drain bpc gate bpc source vcore body vcore width 1 length 2.0 fingers 3}
        MNBC  {kind nfet drain bnc gate bnc source vss body vss width 1 length 2.0 fingers 1}
        MCA1  {kind nfet drain vcore gate sensep source ta body vss width 2 length 2.0 fingers 12}
        MCA2  {kind nfet drain cmfb gate vcm source ta body vss width 2 length 2.0 fingers 12}
        MCB1  {kind nfet drain vcore gate sensen source tb body vss width 2 length 2.0 fingers 12}
        MCB2  {kind nfet drain cmfb gate vcm source tb body vss width 2 length 2.0 fingers 12}
        CC1   {kind cap_mim top outn bottom vss width 32 length 32}
        CC2   {kind cap_mim top outp bottom vss width 32 length 32}
    }
}

# Predicted from the gm/ID tables at rest: DC gain in dB and node levels in V by corner,
# and the input-referred offset sigma in mV at the design corner from the kit's matching constants.
set predictions {
    tt {gain_db 78.59 fold_v 1.413 sink_v 0.2124 tail_v 0.4928 top_vdsat 0.1225 sink_vdsat 0.1041 gm_input 0.0005915 gm_top 0.000477 gm_share 0.0001022 gm_sink 0.0002378}
    tt_cold {gain_db 78.78 fold_v 1.478 sink_v 0.1737 tail_v 0.4543 top_vdsat 0.1053 sink_vdsat 0.08421 gm_input 0.0006979 gm_top 0.0005687 gm_share 0.0001219 gm_sink 0.0002737}
    tt_hot {gain_db 75.9 fold_v 1.328 sink_v 0.2542 tail_v 0.5428 top_vdsat 0.1445 sink_vdsat 0.1315 gm_input 0.000479 gm_top 0.0003937 gm_share 8.436e-05 gm_sink 0.0001966}
    ss_cold {gain_db 79.37 fold_v 1.474 sink_v 0.1808 tail_v 0.4403 top_vdsat 0.106 sink_vdsat 0.0852 gm_input 0.0006966 gm_top 0.0005658 gm_share 0.0001212 gm_sink 0.0002708}
    ss_hot {gain_db 76.42 fold_v 1.323 sink_v 0.2663 tail_v 0.5292 top_vdsat 0.1454 sink_vdsat 0.133 gm_input 0.0004764 gm_top 0.0003913 gm_share 8.385e-05 gm_sink 0.0001954}
    ff_cold {gain_db 78.22 fold_v 1.482 sink_v 0.1668 tail_v 0.4686 top_vdsat 0.1046 sink_vdsat 0.08328 gm_input 0.0006981 gm_top 0.000571 gm_share 0.0001224 gm_sink 0.0002766}
    ff_hot {gain_db 75.42 fold_v 1.333 sink_v 0.2428 tail_v 0.5565 top_vdsat 0.1435 sink_vdsat 0.13 gm_input 0.0004805 gm_top 0.000395 gm_share 8.464e-05 gm_sink 0.0001978}
    sf_cold {gain_db 78.72 fold_v 1.48 sink_v 0.1738 tail_v 0.4784 top_vdsat 0.1055 sink_vdsat 0.08408 gm_input 0.000698 gm_top 0.0005672 gm_share 0.0001215 gm_sink 0.000273}
    sf_hot {gain_db 75.8 fold_v 1.33 sink_v 0.2519 tail_v 0.5663 top_vdsat 0.145 sink_vdsat 0.1313 gm_input 0.00048 gm_top 0.0003928 gm_share 8.416e-05 gm_sink 0.0001965}
    fs_cold {gain_db 78.68 fold_v 1.475 sink_v 0.1736 tail_v 0.4314 top_vdsat 0.1051 sink_vdsat 0.0841 gm_input 0.0006908 gm_top 0.00057 gm_share 0.0001221 gm_sink 0.0002724}
    fs_hot {gain_db 75.95 fold_v 1.326 sink_v 0.2563 tail_v 0.5191 top_vdsat 0.1441 sink_vdsat 0.1316 gm_input 0.0004784 gm_top 0.0003946 gm_share 8.455e-05 gm_sink 0.0001961}
    offset_sigma_mv 0.642
    offset_parts_mv {M1 0.350 MP1 0.399 MPF1 0.185 MN1 0.311}
}
