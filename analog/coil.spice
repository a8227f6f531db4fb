* coil: differential 2 nH pi model, kept outside every drawn block
.subckt coil a b vss
* Q = 10 at 2.5 GHz and 27 C from the series R, which follows the top metal (tc1)
la a ma 1n
ra ma mb 3.1416 tc1=3.4e-3
lb mb b 1n
* port capacitance to substrate
ca a vss 50f
cb b vss 50f
.ends coil
