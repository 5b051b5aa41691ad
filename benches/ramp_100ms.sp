* julep-therm start-up on a 100 ms supply ramp: bias current and vout
.param ramp=100m
.include startup_ramp.sp
.end
