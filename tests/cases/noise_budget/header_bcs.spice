* tt
.lib kit/cornerMOSlv.lib mos_tt
.lib kit/cornerCAP.lib cap_bcs
.temp -40
