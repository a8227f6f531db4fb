* Tank nodes held at one bias point, differential short-circuit current sensed on v(sense)
vholdp tp 0 dc 0 ac 1
vholdn tn 0 dc 0
fsensep sense 0 vholdp 0.5
fsensen sense 0 vholdn -0.5
rsense sense 0 {sense_ohm} noisy=0
