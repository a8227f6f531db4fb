* vint over five levels across the pump window, vprop at vref

* The first level is held 28 ns and the others 18 ns, which lets the varactor gates settle to
* within about 0.02% of f before the last 5 ns of each level are read. With 12 ns levels the
* reading was still 0.15% off.
vint vint 0 pwl(0 {vint0_v} 28n {vint0_v} 28.1n {vint1_v} 46n {vint1_v} 46.1n {vint2_v}
+ 64n {vint2_v} 64.1n {vint3_v} 82n {vint3_v} 82.1n {vint4_v})
vprop vprop 0 {vref_v}
.save v(tp) v(tn)
