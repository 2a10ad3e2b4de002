* tt
.lib kit/cornerMOSlv.lib mos_tt
.lib kit/cornerCAP.lib cap_typ
.temp 25
