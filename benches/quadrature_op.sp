* Quadrature bench: bias operating point, for vmid and the quadgen tail reference
.include quadrature_param.sp
.include quadrature_vco.sp
xtail ib_quad vtail vddq 0 quad_bias

.control
op
echo figure vmid_v = $&v(vmid)
echo figure ib_quad_ua = $&@m.xbias.xqc.msky130_fd_pr__pfet_01v8[id]
echo figure done = 1
.endc
.end
