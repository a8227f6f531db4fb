* vint at the window's low end, vmid and the high end, vprop at vref

* The levels are held 21, 19 and 17 ns. After the start-up kick, and after each 0.7 V step, the
* varactor gates recover with a time constant near 5 ns (6.4 ns at ss), so the last 4 ns of each
* level read within about 0.06% of what 30 ns levels reach at ss and 0.04% at tt. The bench reads
* each level once more 5 ns earlier to show that the gates settled.
vint vint 0 pwl(0 {vint0_v} 21n {vint0_v} 21.1n {vint1_v} 40n {vint1_v} 40.1n {vint2_v})
vprop vprop 0 {vref_v}
.save v(tp) v(tn)
