* Two corner sections in the kit's layout, with its figures for the MIM capacitor
.LIB cap_typ
.param cap_carea = 1.5E-15
.include capacitors_mod.lib
.ENDL cap_typ

.LIB cap_bcs
.param cap_carea = 0.9*1.5E-15
.include capacitors_mod.lib
.ENDL cap_bcs
