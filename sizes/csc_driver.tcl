# Hand-sized first cut of the CSC driver core, from the note Driver sizing, first cut.
# Widths are per finger in um, lengths in um, resistor lengths per segment.
set sizes {
    cell csc_driver
    ports {vdd vcore vss inp inn outp outn ibias}
    devices {
        M4  {kind nfet drain nt gate nt source vss body vss width 2.0 length 0.5 fingers 1}
        M5  {kind nfet drain tail gate nt source vss body vss width 5.0 length 0.5 fingers 20}
        M6  {kind nfet drain tail gate nt source vss body vss width 5.0 length 0.5 fingers 20}
        M7  {kind nfet drain x gate inn source tail body vss width 5.0 length 0.15 fingers 24}
        M8  {kind nfet drain xb gate inp source tail body vss width 5.0 length 0.15 fingers 24}
        M9  {kind nfet_iso drain y gate ibias source xb body xb width 2.0 length 0.15 fingers 10}
        M10 {kind nfet_iso drain yb gate ibias source x body x width 2.0 length 0.15 fingers 10}
        M11 {kind nfet drain z gate x source vss body vss width 7.0 length 0.15 fingers 36}
        M12 {kind nfet drain zb gate xb source vss body vss width 7.0 length 0.15 fingers 36}
        M13 {kind nfet_iso drain outn gate y source z body z width 7.0 length 0.15 fingers 36}
        M14 {kind nfet_iso drain outp gate yb source zb body zb width 7.0 length 0.15 fingers 36}
        RX  {kind res_high_po plus vdd minus x body vss width 5.73 length 34.00 segments 2 arrangement parallel}
        RXB {kind res_high_po plus vdd minus xb body vss width 5.73 length 34.00 segments 2 arrangement parallel}
        RY  {kind res_high_po plus vdd minus y body vss width 5.73 length 14.26 segments 4 arrangement parallel}
        RYB {kind res_high_po plus vdd minus yb body vss width 5.73 length 14.26 segments 4 arrangement parallel}
        RS  {kind res_high_po plus y minus vss body vss width 5.73 length 21.1 segments 2 arrangement parallel}
        RSB {kind res_high_po plus yb minus vss body vss width 5.73 length 21.1 segments 2 arrangement parallel}
        RT  {kind res_high_po plus vdd minus nt body vss width 0.69 length 20 segments 2 arrangement series}
        RB  {kind res_high_po plus vdd minus ibias body vss width 1.41 length 45 segments 4 arrangement series}
        M10R {kind nfet_iso drain ibias gate ibias source xr body xr width 1.0 length 0.15 fingers 1}
        MDR {kind nfet drain xr gate xr source vss body vss width 0.8 length 0.15 fingers 1}
        MD  {kind nfet drain x gate x source vss body vss width 5.0 length 0.15 fingers 2}
        MDB {kind nfet drain xb gate xb source vss body vss width 5.0 length 0.15 fingers 2}
        CN  {kind cap_mim top x bottom outp width 8.5 length 8.5}
        CNB {kind cap_mim top xb bottom outn width 8.5 length 8.5}
        CY  {kind cap_mim top y bottom vss width 14 length 14}
        CYB {kind cap_mim top yb bottom vss width 14 length 14}
        RPN {kind res_high_po plus vdd minus outn body vss width 5.73 length 23.4 segments 14 arrangement parallel}
        RPP {kind res_high_po plus vdd minus outp body vss width 5.73 length 23.4 segments 14 arrangement parallel}
    }
}
