* sweep bench tests, a kit that does not exist
.include nokit.spice
.param vdd=1.8
