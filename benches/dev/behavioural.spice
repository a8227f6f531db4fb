* Behavioural stand-ins for the loop's blocks, for the bring-up decks only

* vco as a phase integrator; clk is the i phase as a square wave, div its sixteenth
.subckt beh_vco vprop vint clk div vdd vss f0=2.5e9 kvp=40e6 kvi=150e6 vref=0.9 vint0=0.9 divphase=0.05
bphase vss phase i = 6.2831853*(f0 + kvp*(v(vprop)-vref) + kvi*(v(vint)-vint0))
cphase phase vss 1
rphase phase vss 1e15
bclk clk vss v = v(vdd)/2*(1+tanh(8*sin(v(phase) + 3.14159265 + divphase*16)))
bdiv div vss v = v(vdd)/2*(1+tanh(30*sin(v(phase)/16 + 3.14159265 + divphase)))
.ends beh_vco

* pfd with a 150 ps reset delay
.subckt beh_pfd ref div up upb dn dnb vdd vss
abridge [ref div] [refd divd] adc1
.model adc1 adc_bridge(in_low=0.8 in_high=1.0 rise_delay=1p fall_delay=1p)
ahigh high pullup1
.model pullup1 d_pullup(load=0)
alow low pulldown1
.model pulldown1 d_pulldown(load=0)
aup high refd low rst upd upbd dff1
adn high divd low rst dnd dnbd dff1
.model dff1 d_dff(clk_delay=5p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p)
areset [upd dnd] rst and1
.model and1 d_and(rise_delay=150p fall_delay=10p)
aout [upd upbd dnd dnbd] [up upb dn dnb] dac1
.model dac1 dac_bridge(out_low=0 out_high=1.8 t_rise=20p t_fall=20p)
.ends beh_pfd

* pumps and filter
.subckt beh_pumps up dn vprop vint vdd vss ip=100e-6 ii=25e-6
gprop vss vprop cur='ip*(v(up)-v(dn))/v(vdd)'
gint vss vint cur='ii*(v(up)-v(dn))/v(vdd)'
.ends beh_pumps

.subckt beh_filter vprop vint vref vss rp=50e3 cvprop=0.3e-12 ci=15e-12
rp vprop vref {rp}
cprop vprop vss {cvprop}
cint vint vss {ci}
.ends beh_filter
