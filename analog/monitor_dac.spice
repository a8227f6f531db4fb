* monitor_dac: ratiometric 1-degree tap and its mirror about mid-supply, written by tools/monitor_dac_netlist.py
.subckt monitor_dac dac0 dac1 dac2 dac3 dac4 tap tapm vdd vss

* control inverters
XMni0 dacb0 dac0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpi0 dacb0 dac0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni1 dacb1 dac1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpi1 dacb1 dac1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni2 dacb2 dac2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpi2 dacb2 dac2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni3 dacb3 dac3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpi3 dacb3 dac3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMni4 dacb4 dac4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMpi4 dacb4 dac4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* string
* The end segments are two units in parallel, so tap k sits at k + 0.5 units and every code's
* threshold lies half a step under its value. The truncating search then rounds.
* Unit about 510 Ohm (180 make 92 kOhm, 20 uA, 23 kOhm at mid-string for fast settling)
XRlow0 t0 vss vss sky130_fd_pr__res_high_po w=1.41 l=1
XRlow1 t0 vss vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs0 t1 t0 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs1 t2 t1 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs2 t3 t2 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs3 t4 t3 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs4 t5 t4 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs5 t6 t5 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs6 t7 t6 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs7 t8 t7 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs8 t9 t8 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs9 t10 t9 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs10 t11 t10 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs11 t12 t11 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs12 t13 t12 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs13 t14 t13 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs14 t15 t14 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs15 t16 t15 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs16 t17 t16 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs17 t18 t17 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs18 t19 t18 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs19 t20 t19 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs20 t21 t20 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs21 t22 t21 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs22 t23 t22 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs23 t24 t23 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs24 t25 t24 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs25 t26 t25 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs26 t27 t26 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs27 t28 t27 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs28 t29 t28 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs29 t30 t29 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs30 t31 t30 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs31 t32 t31 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs32 t33 t32 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs33 t34 t33 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs34 t35 t34 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs35 t36 t35 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs36 t37 t36 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs37 t38 t37 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs38 t39 t38 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs39 t40 t39 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs40 t41 t40 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs41 t42 t41 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs42 t43 t42 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs43 t44 t43 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs44 t45 t44 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs45 t46 t45 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs46 t47 t46 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs47 t48 t47 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs48 t49 t48 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs49 t50 t49 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs50 t51 t50 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs51 t52 t51 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs52 t53 t52 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs53 t54 t53 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs54 t55 t54 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs55 t56 t55 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs56 t57 t56 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs57 t58 t57 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs58 t59 t58 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs59 t60 t59 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs60 t61 t60 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs61 t62 t61 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs62 t63 t62 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs63 t64 t63 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs64 t65 t64 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs65 t66 t65 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs66 t67 t66 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs67 t68 t67 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs68 t69 t68 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs69 t70 t69 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs70 t71 t70 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs71 t72 t71 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs72 t73 t72 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs73 t74 t73 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs74 t75 t74 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs75 t76 t75 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs76 t77 t76 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs77 t78 t77 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs78 t79 t78 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs79 t80 t79 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs80 t81 t80 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs81 t82 t81 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs82 t83 t82 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs83 t84 t83 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs84 t85 t84 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs85 t86 t85 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs86 t87 t86 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs87 t88 t87 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs88 t89 t88 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs89 t90 t89 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs90 t91 t90 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs91 t92 t91 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs92 t93 t92 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs93 t94 t93 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs94 t95 t94 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs95 t96 t95 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs96 t97 t96 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs97 t98 t97 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs98 t99 t98 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs99 t100 t99 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs100 t101 t100 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs101 t102 t101 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs102 t103 t102 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs103 t104 t103 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs104 t105 t104 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs105 t106 t105 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs106 t107 t106 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs107 t108 t107 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs108 t109 t108 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs109 t110 t109 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs110 t111 t110 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs111 t112 t111 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs112 t113 t112 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs113 t114 t113 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs114 t115 t114 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs115 t116 t115 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs116 t117 t116 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs117 t118 t117 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs118 t119 t118 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs119 t120 t119 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs120 t121 t120 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs121 t122 t121 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs122 t123 t122 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs123 t124 t123 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs124 t125 t124 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs125 t126 t125 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs126 t127 t126 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs127 t128 t127 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs128 t129 t128 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs129 t130 t129 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs130 t131 t130 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs131 t132 t131 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs132 t133 t132 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs133 t134 t133 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs134 t135 t134 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs135 t136 t135 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs136 t137 t136 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs137 t138 t137 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs138 t139 t138 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs139 t140 t139 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs140 t141 t140 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs141 t142 t141 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs142 t143 t142 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs143 t144 t143 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs144 t145 t144 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs145 t146 t145 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs146 t147 t146 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs147 t148 t147 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs148 t149 t148 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs149 t150 t149 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs150 t151 t150 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs151 t152 t151 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs152 t153 t152 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs153 t154 t153 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs154 t155 t154 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs155 t156 t155 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs156 t157 t156 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs157 t158 t157 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs158 t159 t158 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs159 t160 t159 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs160 t161 t160 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs161 t162 t161 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs162 t163 t162 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs163 t164 t163 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs164 t165 t164 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs165 t166 t165 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs166 t167 t166 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs167 t168 t167 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs168 t169 t168 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs169 t170 t169 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs170 t171 t170 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs171 t172 t171 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs172 t173 t172 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs173 t174 t173 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs174 t175 t174 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs175 t176 t175 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs176 t177 t176 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs177 t178 t177 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRs178 t179 t178 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRhigh0 vdd t179 vss sky130_fd_pr__res_high_po w=1.41 l=1
XRhigh1 vdd t179 vss sky130_fd_pr__res_high_po w=1.41 l=1

* tap tree level 1, dac0
XMn0_0a t73 dacb0 l1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_0a t73 dac0 l1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_0b t74 dac0 l1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_0b t74 dacb0 l1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_1a t75 dacb0 l1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_1a t75 dac0 l1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_1b t76 dac0 l1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_1b t76 dacb0 l1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_2a t77 dacb0 l1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_2a t77 dac0 l1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_2b t78 dac0 l1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_2b t78 dacb0 l1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_3a t79 dacb0 l1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_3a t79 dac0 l1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_3b t80 dac0 l1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_3b t80 dacb0 l1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_4a t81 dacb0 l1_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_4a t81 dac0 l1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_4b t82 dac0 l1_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_4b t82 dacb0 l1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_5a t83 dacb0 l1_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_5a t83 dac0 l1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_5b t84 dac0 l1_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_5b t84 dacb0 l1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_6a t85 dacb0 l1_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_6a t85 dac0 l1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_6b t86 dac0 l1_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_6b t86 dacb0 l1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_7a t87 dacb0 l1_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_7a t87 dac0 l1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_7b t88 dac0 l1_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_7b t88 dacb0 l1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_8a t89 dacb0 l1_8 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_8a t89 dac0 l1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_8b t90 dac0 l1_8 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_8b t90 dacb0 l1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_9a t91 dacb0 l1_9 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_9a t91 dac0 l1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_9b t92 dac0 l1_9 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_9b t92 dacb0 l1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_10a t93 dacb0 l1_10 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_10a t93 dac0 l1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_10b t94 dac0 l1_10 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_10b t94 dacb0 l1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_11a t95 dacb0 l1_11 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_11a t95 dac0 l1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_11b t96 dac0 l1_11 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_11b t96 dacb0 l1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_12a t97 dacb0 l1_12 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_12a t97 dac0 l1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_12b t98 dac0 l1_12 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_12b t98 dacb0 l1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_13a t99 dacb0 l1_13 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_13a t99 dac0 l1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_13b t100 dac0 l1_13 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_13b t100 dacb0 l1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_14a t101 dacb0 l1_14 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_14a t101 dac0 l1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_14b t102 dac0 l1_14 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_14b t102 dacb0 l1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_15a t103 dacb0 l1_15 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_15a t103 dac0 l1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn0_15b t104 dac0 l1_15 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp0_15b t104 dacb0 l1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tap tree level 2, dac1
XMn1_0a l1_0 dacb1 l2_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_0a l1_0 dac1 l2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_0b l1_1 dac1 l2_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_0b l1_1 dacb1 l2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_1a l1_2 dacb1 l2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_1a l1_2 dac1 l2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_1b l1_3 dac1 l2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_1b l1_3 dacb1 l2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_2a l1_4 dacb1 l2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_2a l1_4 dac1 l2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_2b l1_5 dac1 l2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_2b l1_5 dacb1 l2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_3a l1_6 dacb1 l2_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_3a l1_6 dac1 l2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_3b l1_7 dac1 l2_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_3b l1_7 dacb1 l2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_4a l1_8 dacb1 l2_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_4a l1_8 dac1 l2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_4b l1_9 dac1 l2_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_4b l1_9 dacb1 l2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_5a l1_10 dacb1 l2_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_5a l1_10 dac1 l2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_5b l1_11 dac1 l2_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_5b l1_11 dacb1 l2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_6a l1_12 dacb1 l2_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_6a l1_12 dac1 l2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_6b l1_13 dac1 l2_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_6b l1_13 dacb1 l2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_7a l1_14 dacb1 l2_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_7a l1_14 dac1 l2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn1_7b l1_15 dac1 l2_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp1_7b l1_15 dacb1 l2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tap tree level 3, dac2
XMn2_0a l2_0 dacb2 l3_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp2_0a l2_0 dac2 l3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2_0b l2_1 dac2 l3_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp2_0b l2_1 dacb2 l3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2_1a l2_2 dacb2 l3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp2_1a l2_2 dac2 l3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2_1b l2_3 dac2 l3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp2_1b l2_3 dacb2 l3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2_2a l2_4 dacb2 l3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp2_2a l2_4 dac2 l3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2_2b l2_5 dac2 l3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp2_2b l2_5 dacb2 l3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2_3a l2_6 dacb2 l3_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp2_3a l2_6 dac2 l3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn2_3b l2_7 dac2 l3_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp2_3b l2_7 dacb2 l3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tap tree level 4, dac3
XMn3_0a l3_0 dacb3 l4_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp3_0a l3_0 dac3 l4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn3_0b l3_1 dac3 l4_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp3_0b l3_1 dacb3 l4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn3_1a l3_2 dacb3 l4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp3_1a l3_2 dac3 l4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn3_1b l3_3 dac3 l4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp3_1b l3_3 dacb3 l4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tap tree level 5, dac4
XMn4_0a l4_0 dacb4 tap vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp4_0a l4_0 dac4 tap vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMn4_0b l4_1 dac4 tap vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMp4_0b l4_1 dacb4 tap vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tapm tree level 1, dac0
XMmn0_0a t106 dacb0 ml1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_0a t106 dac0 ml1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_0b t105 dac0 ml1_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_0b t105 dacb0 ml1_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_1a t104 dacb0 ml1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_1a t104 dac0 ml1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_1b t103 dac0 ml1_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_1b t103 dacb0 ml1_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_2a t102 dacb0 ml1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_2a t102 dac0 ml1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_2b t101 dac0 ml1_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_2b t101 dacb0 ml1_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_3a t100 dacb0 ml1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_3a t100 dac0 ml1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_3b t99 dac0 ml1_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_3b t99 dacb0 ml1_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_4a t98 dacb0 ml1_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_4a t98 dac0 ml1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_4b t97 dac0 ml1_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_4b t97 dacb0 ml1_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_5a t96 dacb0 ml1_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_5a t96 dac0 ml1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_5b t95 dac0 ml1_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_5b t95 dacb0 ml1_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_6a t94 dacb0 ml1_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_6a t94 dac0 ml1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_6b t93 dac0 ml1_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_6b t93 dacb0 ml1_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_7a t92 dacb0 ml1_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_7a t92 dac0 ml1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_7b t91 dac0 ml1_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_7b t91 dacb0 ml1_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_8a t90 dacb0 ml1_8 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_8a t90 dac0 ml1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_8b t89 dac0 ml1_8 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_8b t89 dacb0 ml1_8 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_9a t88 dacb0 ml1_9 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_9a t88 dac0 ml1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_9b t87 dac0 ml1_9 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_9b t87 dacb0 ml1_9 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_10a t86 dacb0 ml1_10 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_10a t86 dac0 ml1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_10b t85 dac0 ml1_10 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_10b t85 dacb0 ml1_10 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_11a t84 dacb0 ml1_11 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_11a t84 dac0 ml1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_11b t83 dac0 ml1_11 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_11b t83 dacb0 ml1_11 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_12a t82 dacb0 ml1_12 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_12a t82 dac0 ml1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_12b t81 dac0 ml1_12 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_12b t81 dacb0 ml1_12 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_13a t80 dacb0 ml1_13 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_13a t80 dac0 ml1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_13b t79 dac0 ml1_13 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_13b t79 dacb0 ml1_13 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_14a t78 dacb0 ml1_14 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_14a t78 dac0 ml1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_14b t77 dac0 ml1_14 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_14b t77 dacb0 ml1_14 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_15a t76 dacb0 ml1_15 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_15a t76 dac0 ml1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn0_15b t75 dac0 ml1_15 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp0_15b t75 dacb0 ml1_15 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tapm tree level 2, dac1
XMmn1_0a ml1_0 dacb1 ml2_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_0a ml1_0 dac1 ml2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_0b ml1_1 dac1 ml2_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_0b ml1_1 dacb1 ml2_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_1a ml1_2 dacb1 ml2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_1a ml1_2 dac1 ml2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_1b ml1_3 dac1 ml2_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_1b ml1_3 dacb1 ml2_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_2a ml1_4 dacb1 ml2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_2a ml1_4 dac1 ml2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_2b ml1_5 dac1 ml2_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_2b ml1_5 dacb1 ml2_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_3a ml1_6 dacb1 ml2_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_3a ml1_6 dac1 ml2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_3b ml1_7 dac1 ml2_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_3b ml1_7 dacb1 ml2_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_4a ml1_8 dacb1 ml2_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_4a ml1_8 dac1 ml2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_4b ml1_9 dac1 ml2_4 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_4b ml1_9 dacb1 ml2_4 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_5a ml1_10 dacb1 ml2_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_5a ml1_10 dac1 ml2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_5b ml1_11 dac1 ml2_5 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_5b ml1_11 dacb1 ml2_5 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_6a ml1_12 dacb1 ml2_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_6a ml1_12 dac1 ml2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_6b ml1_13 dac1 ml2_6 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_6b ml1_13 dacb1 ml2_6 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_7a ml1_14 dacb1 ml2_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_7a ml1_14 dac1 ml2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn1_7b ml1_15 dac1 ml2_7 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp1_7b ml1_15 dacb1 ml2_7 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tapm tree level 3, dac2
XMmn2_0a ml2_0 dacb2 ml3_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp2_0a ml2_0 dac2 ml3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn2_0b ml2_1 dac2 ml3_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp2_0b ml2_1 dacb2 ml3_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn2_1a ml2_2 dacb2 ml3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp2_1a ml2_2 dac2 ml3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn2_1b ml2_3 dac2 ml3_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp2_1b ml2_3 dacb2 ml3_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn2_2a ml2_4 dacb2 ml3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp2_2a ml2_4 dac2 ml3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn2_2b ml2_5 dac2 ml3_2 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp2_2b ml2_5 dacb2 ml3_2 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn2_3a ml2_6 dacb2 ml3_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp2_3a ml2_6 dac2 ml3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn2_3b ml2_7 dac2 ml3_3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp2_3b ml2_7 dacb2 ml3_3 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tapm tree level 4, dac3
XMmn3_0a ml3_0 dacb3 ml4_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp3_0a ml3_0 dac3 ml4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn3_0b ml3_1 dac3 ml4_0 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp3_0b ml3_1 dacb3 ml4_0 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn3_1a ml3_2 dacb3 ml4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp3_1a ml3_2 dac3 ml4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn3_1b ml3_3 dac3 ml4_1 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp3_1b ml3_3 dacb3 ml4_1 vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tapm tree level 5, dac4
XMmn4_0a ml4_0 dacb4 tapm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp4_0a ml4_0 dac4 tapm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMmn4_0b ml4_1 dac4 tapm vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMmp4_0b ml4_1 dacb4 tapm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

Cwtap tap vss 10f  $ wire to the comparator, estimate
Cwtapm tapm vss 10f
.ends monitor_dac
