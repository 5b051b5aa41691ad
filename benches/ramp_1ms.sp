* julep-therm start-up on a 1 ms supply ramp: bias current and vout
.param ramp=1m
.include startup_ramp.sp
.end
