* tt without the kit's models
.temp 27
.param vdd=3.3
