RC-CR polyphase filter with 5% third harmonic in its drive, for the spacing measurement test
* Ideal R and C and a behavioural drive are used because this is a measurement fixture, not a block of the PLL.
* omega R C = 1 at 2.5 GHz, so the fundamental leaves the outputs at +45 and -45 degrees.
.param fin=2.5g res=1k cap={1/(6.283185307179586*fin*res)} third=0.05

* drive x = sin(wt) + third * sin(3wt) on inp, and -x on inn
vfund inp mid sin(0 1 {fin})
vthird mid 0 sin(0 {third} {3*fin})
binv inn 0 v=-v(inp)

* high-pass to I and Ib, low-pass to Q and Qb
ci inp i {cap}
ri i 0 {res}
rq inp q {res}
cq q 0 {cap}
cib inn ib {cap}
rib ib 0 {res}
rqb inn qb {res}
cqb qb 0 {cap}

.options method=trap
.save v(i) v(q) v(ib) v(qb)

.control
tran 0.5p 4.8n 0 0.5p
write meas_polyphase_r1.raw
alterparam third=-0.05
reset
tran 0.5p 4.8n 0 0.5p
set appendwrite
write meas_polyphase_r1.raw
.endc
.end
