* Quadrature bench: VCO on one band, loaded by the polyphase filter and the limiters' coupling capacitors
.include quadrature_param.sp
.include quadrature_vco.sp
xpoly bufp bufn fi fq fib fqb vddq 0 polyphase
cli fi 0 20f
clq fq 0 20f
clib fib 0 20f
clqb fqb 0 20f
.save v(tp) v(tn)

.control
tran 5p 10n 0 5p
write quadrature_band.raw v(tp) v(tn)
echo figure done = 1
.endc
.end
