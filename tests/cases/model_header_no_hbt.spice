* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 method=gear maxord=1 reltol=1e-5 cshunt=1e-16 rshunt=1e14
.temp 27
.param vdd=1.2
