* two levels below the instance, a port renamed on the way down
.subckt leaf a b vdd vss
xn1 a b mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp1 mid a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2
+ l=0.15
xr1 mid vss vss sky130_fd_pr__res_high_po w=0.35 l=2
.ends leaf
.subckt parent p q vdd vss
xl1 q p vdd vss leaf
xl2 p inner vdd leaf
.ends parent
