* cold
.lib corner_caps.lib cap_high
.temp -40
.param vdd=1.08
