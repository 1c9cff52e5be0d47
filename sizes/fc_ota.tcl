# Written by sizer/fc_ota.tcl from sizer/specs/fc_ota.tcl; edit the specification and run the sizer again.
# Widths are per finger in um, lengths in um.
set sizes {
    cell fc_ota
    ports {vcore vss inp inn outp outn vcm ibias sensep sensen}
    devices {
        MB    {kind nfet drain ibias gate ibias source vss body vss width 2 length 2.0 fingers 7}
        MT    {kind nfet drain tail gate ibias source vss body vss width 2 length 2.0 fingers 42}
        MN1   {kind nfet drain s1 gate ibias source vss body vss width 2 length 2.0 fingers 11}
        MN2   {kind nfet drain s2 gate ibias source vss body vss width 2 length 2.0 fingers 11}
        MTA   {kind nfet drain ta gate ibias source vss body vss width 2 length 2.0 fingers 7}
        MTB   {kind nfet drain tb gate ibias source vss body vss width 2 length 2.0 fingers 7}
        MBP   {kind nfet drain bp gate ibias source vss body vss width 2 length 2.0 fingers 7}
        MBPC  {kind nfet drain bpc gate ibias source vss body vss width 2 length 2.0 fingers 7}
        M1    {kind nfet drain f1 gate inp source tail body vss width 5 length 2.0 fingers 22}
        M2    {kind nfet drain f2 gate inn source tail body vss width 5 length 2.0 fingers 22}
        MP1   {kind pfet drain f1 gate bp source vcore body vcore width 5 length 2.0 fingers 21}
        MP2   {kind pfet drain f2 gate bp source vcore body vcore width 5 length 2.0 fingers 21}
        MPB   {kind pfet drain bp gate bp source vcore body vcore width 5 length 2.0 fingers 6}
        MPBN  {kind pfet drain bnc gate bp source vcore body vcore width 5 length 2.0 fingers 6}
        MPF1  {kind pfet drain f1 gate cmfb source vcore body vcore width 5 length 2.0 fingers 6}
        MPF2  {kind pfet drain f2 gate cmfb source vcore body vcore width 5 length 2.0 fingers 6}
        MPD   {kind pfet drain cmfb gate cmfb source vcore body vcore width 5 length 2.0 fingers 6}
        MPC1  {kind pfet drain outn gate bpc source f1 body vcore width 5 length 0.5 fingers 6}
        MPC2  {kind pfet drain outp gate bpc source f2 body vcore width 5 length 0.5 fingers 6}
        MNC1  {kind nfet drain outn gate bnc source s1 body vss width 2 length 0.5 fingers 3}
        MNC2  {kind nfet drain outp gate bnc source s2 body vss width 2 length 0.5 fingers 3}
        MPBC  {kind pfet drain bpc gate bpc source vcore body vcore width 1 length 2.0 fingers 3}
        MNBC  {kind nfet drain bnc gate bnc source vss body vss width 1 length 2.0 fingers 1}
        MCA1  {kind nfet drain vcore gate sensep source ta body vss width 2 length 2.0 fingers 11}
        MCA2  {kind nfet drain cmfb gate vcm source ta body vss width 2 length 2.0 fingers 11}
        MCB1  {kind nfet drain vcore gate sensen source tb body vss width 2 length 2.0 fingers 11}
        MCB2  {kind nfet drain cmfb gate vcm source tb body vss width 2 length 2.0 fingers 11}
        CC1   {kind cap_mim top outn bottom vss width 32 length 32}
        CC2   {kind cap_mim top outp bottom vss width 32 length 32}
    }
}

# Predicted from the gm/ID tables at rest: DC gain in dB and node levels in V by corner,
# and the input-referred offset sigma in mV at the design corner from the kit's matching constants.
set predictions {
    tt {gain_db 78.73 fold_v 1.416 sink_v 0.2331 tail_v 0.4967 top_vdsat 0.1356 sink_vdsat 0.1095 gm_input 0.0006021 gm_top 0.0004242 gm_share 0.0001212 gm_sink 0.0002394}
    tt_cold {gain_db 79.52 fold_v 1.481 sink_v 0.1919 tail_v 0.4575 top_vdsat 0.1169 sink_vdsat 0.08851 gm_input 0.0007118 gm_top 0.0005025 gm_share 0.0001436 gm_sink 0.0002755}
    tt_hot {gain_db 76.56 fold_v 1.332 sink_v 0.2782 tail_v 0.548 top_vdsat 0.1593 sink_vdsat 0.1381 gm_input 0.0004853 gm_top 0.0003523 gm_share 0.0001007 gm_sink 0.000199}
    ss_cold {gain_db 80.25 fold_v 1.476 sink_v 0.1992 tail_v 0.4439 top_vdsat 0.1175 sink_vdsat 0.08967 gm_input 0.000708 gm_top 0.0004982 gm_share 0.0001424 gm_sink 0.0002732}
    ss_hot {gain_db 77.26 fold_v 1.326 sink_v 0.2907 tail_v 0.5341 top_vdsat 0.1604 sink_vdsat 0.1396 gm_input 0.0004836 gm_top 0.0003503 gm_share 0.0001001 gm_sink 0.0001976}
    ff_cold {gain_db 78.77 fold_v 1.484 sink_v 0.1848 tail_v 0.4721 top_vdsat 0.116 sink_vdsat 0.0874 gm_input 0.0007097 gm_top 0.0005039 gm_share 0.000144 gm_sink 0.0002777}
    ff_hot {gain_db 75.96 fold_v 1.337 sink_v 0.2665 tail_v 0.5612 top_vdsat 0.1582 sink_vdsat 0.1365 gm_input 0.0004883 gm_top 0.0003539 gm_share 0.0001011 gm_sink 0.0002004}
    sf_cold {gain_db 79.48 fold_v 1.483 sink_v 0.1918 tail_v 0.4819 top_vdsat 0.1172 sink_vdsat 0.08848 gm_input 0.0007105 gm_top 0.0005009 gm_share 0.0001431 gm_sink 0.0002756}
    sf_hot {gain_db 76.49 fold_v 1.334 sink_v 0.2761 tail_v 0.5712 top_vdsat 0.1599 sink_vdsat 0.1381 gm_input 0.000487 gm_top 0.0003512 gm_share 0.0001003 gm_sink 0.0001995}
    fs_cold {gain_db 79.48 fold_v 1.477 sink_v 0.1919 tail_v 0.4346 top_vdsat 0.1168 sink_vdsat 0.08855 gm_input 0.0007046 gm_top 0.0005038 gm_share 0.000144 gm_sink 0.0002752}
    fs_hot {gain_db 76.67 fold_v 1.33 sink_v 0.2802 tail_v 0.5243 top_vdsat 0.1589 sink_vdsat 0.1383 gm_input 0.0004848 gm_top 0.0003534 gm_share 0.000101 gm_sink 0.000199}
    offset_sigma_mv 0.650
    offset_parts_mv {M1 0.334 MP1 0.403 MPF1 0.215 MN1 0.321}
}
