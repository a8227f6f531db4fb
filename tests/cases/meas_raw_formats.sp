Raw file formats written by ngspice, for the reader test
* A 1 GHz sine through an RC, and a 1.8 V supply with a 1 kohm load.
vin a 0 sin(0.9 0.5 1g)
r1 a b 1k
c1 b 0 0.1p
vdd vdd 0 1.8
rload vdd 0 1k
.options method=trap

.control
op
tran 5p 10n 0 5p
write meas_formats_binary.raw
set filetype=ascii
write meas_formats_ascii.raw
ac dec 5 1meg 1g

* operating point, ac and transient plots in one binary file
set filetype=binary
set appendwrite
setplot op1
write meas_formats_several.raw
setplot ac1
write meas_formats_several.raw
setplot tran1
write meas_formats_several.raw
.endc
.end
