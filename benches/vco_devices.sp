* VCO device list: the run's netlist, expanded, for the bench to read the VCO's MOS terminals from
.include vco_param.sp
.include vco_fixture.sp
vint vint 0 {vint0_v}
vprop vprop 0 {vref_v}

.control
listing e
* Batch mode exits with 1 when no analysis has run, so the deck quits on its own.
quit 0
.endc
.end
