* a kit library with the typical section and no _mm twin
.lib tt
.param MC_MM_SWITCH=0
.include continuous/parameters_fet_tt.spice
.endl tt
