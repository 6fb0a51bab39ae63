* sweep bench tests at 1.80 V, no kit
.param vdd=1.8
.options reltol=1e-4 method=gear
