* M13 alone at 41 mA, tt, for the fixed-gate level
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vd d 0 1.25
vz z 0 0.5
vg g 0 1.5
xm13 d g z z sky130_fd_pr__nfet_01v8 L=0.15 W=7.0 nf=1 m=36
.control
set num_threads=1
dc vg 0.8 2.4 0.002
let id13 = -i(vd)
meas dc vg_41m when id13=41m
alter vg = vg_41m
op
let vgs_41m = v(g) - v(z)
let vdsat_41m = @m.xm13.msky130_fd_pr__nfet_01v8[vdsat]
let y_fixed = 1.25 + vgs_41m - vdsat_41m
print vgs_41m vdsat_41m y_fixed
.endc
.end
