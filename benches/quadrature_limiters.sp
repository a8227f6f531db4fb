* Two limiters on sines level_db apart, the larger a quarter cycle later, each through the filter's output impedance

vsup vdd 0 {vdd}
vquad vddq 0 {vdd}
xbias ib_vco ib_buf ib_quad ib_cpp ib_cpi vmid vref vdd vdd 0 bias
xtail ib_quad vtail vddq 0 quad_bias

* sources
vlowp lowp 0 sin({vdd/2} {amplitude/2} {freq} 0 0 0)
vlown lown 0 sin({vdd/2} {-amplitude/2} {freq} 0 0 0)
vhighp highp 0 sin({vdd/2} {amplitude/2 * pwr(10, level_db/20)} {freq} 0 0 -90)
vhighn highn 0 sin({vdd/2} {-amplitude/2 * pwr(10, level_db/20)} {freq} 0 0 -90)
rlowp lowp inlp {rsource}
rlown lown inln {rsource}
rhighp highp inhp {rsource}
rhighn highn inhn {rsource}

* limiters, each output with its lane and a divider dummy
xlow inlp inln lowo lowob vtail vddq 0 limiter
xhigh inhp inhn higho highob vtail vddq 0 limiter
vlane vddl 0 {vdd}
xlane_1 lowo vddl 0 phase_load
xlane_2 lowob vddl 0 phase_load
xlane_3 higho vddl 0 phase_load
xlane_4 highob vddl 0 phase_load
xdummy_1 lowo vddl 0 divider_dummy
xdummy_2 lowob vddl 0 divider_dummy
xdummy_3 higho vddl 0 divider_dummy
xdummy_4 highob vddl 0 divider_dummy

.options method=trap klu
