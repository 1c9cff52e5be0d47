* csc_driver prbs with each side at the full differential level
Vcm cm 0 {vin_cm}
Vinp sp cm pwl(0 0 5e-11 0.25 1e-09 0.25 1.05e-09 -0.25
+ 1.5e-09 -0.25)
Vinn sn cm pwl(0 0 5e-11 -0.25 1e-09 -0.25 1.05e-09 0.25
+ 1.5e-09 0.25)
Rsp sp inp {rsource_side}
Rsn sn inn {rsource_side}
.end
