* Quadrature generator on the buffer, loaded as pll_core loads it, with the lanes and the monitor

* quadrature generator, its tails from the bias block
xquad bufp bufn i q ib qb ib_quad vddq 0 quadgen

* lanes
vlane vddl 0 {vdd}
xlane_i i vddl 0 phase_load
xlane_q q vddl 0 phase_load
xlane_ib ib vddl 0 phase_load
xlane_qb qb vddl 0 phase_load

* divider on i, its dummies on the other phases, and the PFD's div input with its wire
vdiv vddd 0 {vdd}
xdiv i div vddd 0 divider
xdummy_q q vddd 0 divider_dummy
xdummy_ib ib vddd 0 divider_dummy
xdummy_qb qb vddd 0 divider_dummy
xpfd_p pfd_div div vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_n pfd_div div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_div div 0 10f

* monitor front end: buffers and averagers
xmonitor i q ib qb mon_avg mon_avgm mon_ai mon_aq mon_aib mon_aqb vddl 0 monitor_front
