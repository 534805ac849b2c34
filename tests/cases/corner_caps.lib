* cap corners in the form of the kit's model library
.LIB cap_low
.param cap_cpara  = 0.9
.ENDL cap_low

.LIB cap_high
.param cap_cpara_norm  = 1.0
.param cap_cpara  = 1.1
.ENDL cap_high
