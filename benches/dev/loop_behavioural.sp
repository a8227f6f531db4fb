* girquad loop on behavioural blocks (development deck, not a sign-off bench)
* Ideal elements stand in for every block here, so this deck checks only the loop's plan.
.param fref=156.25e6 f0=2.5e9 kvp=40e6 kvi=150e6 ip=100e-6 ii=25e-6 rp=50e3 ci=15e-12 cvprop=0.3e-12
.param vref=0.9 vint0=0.9 foffset=0 tstep=250e-12

* reference, 50 ohm source with 50 ps edges
vsource refs 0 pulse(0 1.8 {(0.5-0.05/6.2831853)/fref-tstep-25p} 50p 50p {0.5/fref-50p} {1/fref})
rsource refs ref 50
cref ref 0 20f

* vco as a phase integrator
bphase 0 phase i = 6.2831853*(f0 + foffset + kvp*(v(vprop)-vref) + kvi*(v(vint)-vint0))
cphase phase 0 1
rphase phase 0 1e15

* divide by 16 on phase; div starts low and rises 3.15 ns in
bdiv div 0 v = 0.9*(1+tanh(30*sin(v(phase)/16 + 3.14159265 + 0.05)))

* pfd with 150 ps reset delay
abridge [ref div] [refd divd] adc1
.model adc1 adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
ahigh high pullup1
.model pullup1 d_pullup(load=0)
alow low pulldown1
.model pulldown1 d_pulldown(load=0)
aup high refd low rst up upb dff1
adn high divd low rst dn dnb dff1
.model dff1 d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
areset [up dn] rst and1
.model and1 d_and(rise_delay=150p fall_delay=10p)
aout [up dn] [vup vdn] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 t_rise=20p t_fall=20p)

* pumps and filter
gprop 0 vprop cur='ip*(v(vup)-v(vdn))'
gint 0 vint cur='ii*(v(vup)-v(vdn))'
rp vprop vr {rp}
vvr vr 0 {vref}
cprop vprop 0 {cvprop}
cint vint 0 {ci}

.ic v(vint)={vint0} v(vprop)={vref} v(phase)=0
.options method=trap
.tran 8p 1.5u 0 8p
.control
run
write loop_behavioural.raw v(ref) v(div) v(vprop) v(vint)
.endc
.end
