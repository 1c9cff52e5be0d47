* csc_driver node levels against output current, tt
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../cells/csc_driver.spice
.param vcm=1.2
vdd vdd 0 3.3
vcore vcore 0 1.8
ib vdd ibias 50u
vdiff d 0 0
ep inp 0 vol='vcm+v(d)/2'
en inn 0 vol='vcm-v(d)/2'
rlp outp vdd 100
rln outn vdd 100
xdut vdd vcore 0 inp inn outp outn ibias csc_driver
.save v(xdut.x) v(xdut.y) v(xdut.z) v(outn) v(d) @m.xdut.xm11.msky130_fd_pr__nfet_01v8[id]
.control
set num_threads=1
dc vdiff -1 1 0.002
let id11 = @m.xdut.xm11.msky130_fd_pr__nfet_01v8[id]
meas dc id11_max max id11
meas dc vin_low when id11=1m
meas dc x_low find v(xdut.x) when id11=1m
meas dc y_low find v(xdut.y) when id11=1m
meas dc z_low find v(xdut.z) when id11=1m
meas dc out_low find v(outn) when id11=1m
meas dc vin_high when id11=21m
meas dc x_mid find v(xdut.x) when id11=21m
meas dc y_mid find v(xdut.y) when id11=21m
meas dc z_mid find v(xdut.z) when id11=21m
meas dc out_mid find v(outn) when id11=21m
let top = id11_max*0.999
meas dc x_high find v(xdut.x) when id11=top
meas dc y_high find v(xdut.y) when id11=top
meas dc z_high find v(xdut.z) when id11=top
meas dc out_high find v(outn) when id11=top
.endc
.end
