RC step written by ngspice, for the settle test
* A 1 V step at 10 ns into 1 kOhm and 1 nF (tau 1 us), rising on b and falling on c
vstep a 0 pwl(0 0 10n 0 10.1n 1)
r1 a b 1k
c1 b 0 1n
vtop top 0 2
r2 top c 1k
c2 c a 1n
.ic v(c)=2
.options method=trap

.control
tran 1n 12u 0 2n uic
write settle_rc.raw
.endc
.end
