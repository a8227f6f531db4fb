* div_buffer: the divided VCO clock out to the logic
.subckt div_buffer in out vdd vss
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 1.5 fF on div, so the PFD's div edge moves by well under a picosecond
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 2:1 for a mid-rail threshold
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ counter clock pin and about 100 um of wire, 50 fF, in about 100 ps
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2:1 for equal edges
.ends div_buffer
