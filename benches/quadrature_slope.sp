* Quadrature bench: limiter slope, two limiters on sines level_db apart
.include quadrature_param.sp
.include phase_load.spice
.param rsource=700
.include quadrature_limiters.sp
.save v(lowo) v(lowob) v(higho) v(highob) v(lowp) v(lown)

.control
tran 2p 11n 0 2p
write quadrature_slope.raw v(lowo) v(lowob) v(higho) v(highob) v(lowp) v(lown)
echo figure done = 1
.endc
.end
