* julep-therm start-up on a 10 ms supply ramp: bias current and vout
.param ramp=10m
.include startup_ramp.sp
.end
