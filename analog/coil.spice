* coil: differential 2 nH inductor, pi model
.subckt coil a b vss

* series loss sized for Q = 10 at 2.5 GHz and 27 C (2 pi 2.5G 2n / 10 = 3.14 Ohm)
* tc1 is the top metal's, so Q is about 7.5 at 125 C and 13 at -40 C
la a ma 1n
ra ma mb 3.1416 tc1=3.4e-3
lb mb b 1n

* port capacitance to substrate
ca a vss 50f
cb b vss 50f
.ends coil
