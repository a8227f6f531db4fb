* Start-up of the clock chain from en low: bias, VCO on band 8, buffer, quadgen, divider, pumps and filter,
* and the logic's two clocks
.include setup.spice

* supplies
vdd vdd 0 {vdd}

* controls from the logic, through its output resistance
* en and rst_n rise together at t_en; ctrl holds fast_start from reset to the end of the bias wait.
ven en_drive 0 pwl(0 0 {t_en} 0 {t_en + 100p} {vdd})
ren en_drive en 1k
vfast fast_drive 0 pwl(0 {vdd} {t_en + wait_s} {vdd} {t_en + wait_s + 100p} 0)
rfast fast_drive fast_start 1k
vhold hold_drive 0 {vdd}
rhold hold_drive hold 1k
vpump pump_drive 0 0
rpump pump_drive pump_en 1k

* band 8, the search's first trial, for the whole run
vband0 band0_drive 0 0
rband0 band0_drive band0 1k
vband1 band1_drive 0 0
rband1 band1_drive band1 1k
vband2 band2_drive 0 0
rband2 band2_drive band2 1k
vband3 band3_drive 0 {vdd}
rband3 band3_drive band3 1k

* blocks as pll_core connects them, with a stand-in for the PFD's div input
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref en vdd 0 bias
xvco tp tn vint vprop band0 band1 band2 band3 ib_vco fast_start vdd 0 lcvco
xbuffer tp tn bufp bufn ib_buf vdd 0 vco_buffer
xquad bufp bufn i q ib qb ib_quad vdd 0 quadgen
xdiv i div vdd 0 divider
xdummy_q q vdd 0 divider_dummy
xdummy_ib ib vdd 0 divider_dummy
xdummy_qb qb vdd 0 divider_dummy
xpump_prop 0 vdd 0 vdd vprop ib_cpp pump_en fast_start vdd 0 pump_prop
xpump_int 0 vdd 0 vdd vint ib_cpi pump_en fast_start vdd 0 pump_int
xfilter vprop vint vref vmid hold fast_start vdd 0 loop_filter
cw_div div 0 10f
xpfd_p pfd_div div vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpfd_n pfd_div div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* the logic's clocks, as girquad_top makes them, from a rail-to-rail sine reference that runs from the start
vsource ref_drive 0 sin({vdd / 2} {vdd / 2} 156.25meg)
rsource ref_drive ref_in 50
xrefbuf ref_in refp vdd 0 refbuf
cw_refp refp 0 10f
xrefdiv refp clk_ref vdd 0 ref_divider
xdivbuf div clk_div vdd 0 div_buffer
cw_clk_ref clk_ref 0 10f
cw_clk_div clk_div 0 10f
cw_vprop vprop 0 10f
cw_vint vint 0 10f

* The lanes' loads are left out: they slow the phases' edges but not the clock's start, and they
* would add a third to the run.

* The divider has no reset, so its state nodes start from the all-ones count as the other benches set it.
.ic v(xdiv.q1)={vdd} v(xdiv.q2)={vdd} v(xdiv.q3)={vdd} v(xdiv.q4)={vdd}
.ic v(xdiv.a1)=0 v(xdiv.a2)=0 v(xdiv.a3)=0 v(xdiv.a4)=0 v(xdiv.b2)=0 v(xdiv.b3)=0 v(xdiv.b4)=0

.options method=trap klu gmin=1e-10 itl1=300
.nodeset v(xvco.xbank.x0)=0 v(xvco.xbank.y0)=0 v(xvco.xbank.x1)=0 v(xvco.xbank.y1)=0
+ v(xvco.xbank.x2)=0 v(xvco.xbank.y2)=0 v(xvco.xbank.x3)=0 v(xvco.xbank.y3)=0
.save v(div) v(clk_div) v(clk_ref) v(tp) v(tn) v(bufp) v(bufn) v(xquad.fi) v(xquad.fib) v(vint) v(vprop) v(i) @m.xvco.xcore.xmt.msky130_fd_pr__nfet_01v8_lvt[id]
.tran 20p {stop_s} 0 20p
.control
run
write startup_chain.raw
echo figure done = 1
quit
.endc
.end
