* VCO bias operating point: vmid for the band search, vref for vprop
.include vco_param.sp
.include vco_fixture.sp
vint vint 0 {vint_lock_v}
vprop vprop 0 {vref_v}

.control
op
echo figure vmid_v = $&v(vmid)
echo figure vref_v = $&v(vref)
.endc
.end
