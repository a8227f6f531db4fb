* vprop and vint held at the lock point, each node's short-circuit current sensed
vholdprop vprop 0 dc {vprop_dc} ac 1
vholdint vint 0 dc {vint_dc}
fsenseprop sense_prop 0 vholdprop 1
rsenseprop sense_prop 0 {sense_ohm} noisy=0
fsenseint sense_int 0 vholdint 1
rsenseint sense_int 0 {sense_ohm} noisy=0
