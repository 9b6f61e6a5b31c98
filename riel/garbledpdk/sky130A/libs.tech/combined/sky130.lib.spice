* garbled
.lib tt
this line is no SPICE
