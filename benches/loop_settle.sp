* Settling measures of the loop deck: the state the pumps will start from, and the divided edge that the step is timed on

.meas tran refp_first when v(refp)={vdd/2} rise=1
.meas tran div_next when v(div)={vdd/2} rise=1 td={settle + 3.5n}
.meas tran vprop_early avg v(vprop) from={settle/4} to={settle/4 + 5n}
.meas tran vprop_end avg v(vprop) from={settle - 5n} to={settle}
.meas tran vref_end avg v(x1.vref) from={settle - 5n} to={settle}
.meas tran vint_end avg v(vint) from={settle - 5n} to={settle}
