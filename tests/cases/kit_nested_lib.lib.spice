* a kit library whose section calls another section
.lib tt
.lib other.lib.spice tt
.endl tt
