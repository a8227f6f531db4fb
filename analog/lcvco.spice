* lcvco: LC VCO, coil plus the four leaf blocks
.subckt lcvco tp tn vint vprop band0 band1 band2 band3 ib_vco fast_start vdd vss
xcoil tp tn vss coil
xcore tp tn ib_vco fast_start vdd vss vco_core
xbank tp tn band0 band1 band2 band3 vdd vss vco_capbank
xprop tp tn vprop vdd vss vco_varprop
xint tp tn vint vdd vss vco_varint
.ends lcvco
