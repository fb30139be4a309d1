* a kit library whose section never ends
.lib tt
.param MC_MM_SWITCH=0
