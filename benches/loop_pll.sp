* Whole PLL on transistors with the lanes' loads, pumps held off until pump_on, then a phase step

* supplies: the lanes' inputs have their own
vdd vdd 0 {vdd}
vlanes vdd_lanes 0 {vdd}

* controls from the logic, through its output resistance
vband0 band0_drive 0 {band0}
rband0 band0_drive band0 1k
vband1 band1_drive 0 {band1}
rband1 band1_drive band1 1k
vband2 band2_drive 0 {band2}
rband2 band2_drive band2 1k
vband3 band3_drive 0 {band3}
rband3 band3_drive band3 1k
vhold hold_drive 0 0
rhold hold_drive hold 1k
ven en_drive 0 {vdd}
ren en_drive en 1k
vpump pump_drive 0 pwl(0 0 {pump_on} 0 {pump_on + 100p} {vdd})
rpump pump_drive pump_en 1k

* reference, 50 Ohm source with 50 ps edges
vsource ref_drive 0 pulse(0 {vdd} {ref_delay} 50p 50p 3.15n 6.4n)
rsource ref_drive ref_in 50

x1 ref_in i q ib qb tp tn vprop vint band0 band1 band2 band3 hold en pump_en 0 refp div vdd 0 pll_core
xload_i i vdd_lanes 0 phase_load
xload_q q vdd_lanes 0 phase_load
xload_ib ib vdd_lanes 0 phase_load
xload_qb qb vdd_lanes 0 phase_load
xmonitor i q ib qb vdd 0 monitor_held

* start-up kick: 100 fC across the tank in the first 90 ps
* A .ic across the tank is not used, because its operating point puts about 30 mA in the coil,
* whose settling then steps vint and vprop.
ikick tn tp pulse(0 2m 0 20p 20p 50p 1)

* integrating nodes preset; vprop sits low by the charge that the growing swing puts on it
.ic v(vint)={vint_preset} v(vprop)={vprop_preset}

* divider at its sixteenth edge, every a and b node set as well
.ic v(x1.xdiv.q1)={vdd} v(x1.xdiv.q2)={vdd} v(x1.xdiv.q3)={vdd} v(x1.xdiv.q4)={vdd}
.ic v(x1.xdiv.a1)=0 v(x1.xdiv.a2)=0 v(x1.xdiv.a3)=0 v(x1.xdiv.a4)=0 v(x1.xdiv.b2)=0 v(x1.xdiv.b3)=0 v(x1.xdiv.b4)=0

* PFD in its reset state: ref low and armed, div high and not yet armed
.ic v(x1.xpfd.a_up)={vdd} v(x1.xpfd.b_up)={vdd} v(x1.xpfd.f_up)=0 v(x1.xpfd.a_dn)=0 v(x1.xpfd.b_dn)={vdd} v(x1.xpfd.f_dn)=0
.ic v(x1.xpfd.rst)=0 v(x1.up)=0 v(x1.dn)=0

.options method=trap klu reltol={reltol}
.save v(refp) v(div) v(x1.up) v(x1.dn) v(vprop) v(vint) v(tp) v(tn) v(x1.vref) v(pump_en) i(vdd)
.tran 8p {stop} 0 8p
.control
run
write loop.raw
* without quit, ngspice -b runs the .tran a second time after this block
quit
.endc
