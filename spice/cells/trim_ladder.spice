* ------------------------------------------------------------------------------
* trim_ladder.spice    240-unit reference ladder and tap trees
* ------------------------------------------------------------------------------

.subckt trim_ladder VDD VSS VREF trim_sl0 trim_sl1 trim_sl2 trim_sl3 trim_vm0 trim_vm1 trim_vm2 trim_vm3 vref1 vref2

* code inverters
xip_sl0 trim_sl0_b trim_sl0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xin_sl0 trim_sl0_b trim_sl0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xip_sl1 trim_sl1_b trim_sl1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xin_sl1 trim_sl1_b trim_sl1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xip_sl2 trim_sl2_b trim_sl2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xin_sl2 trim_sl2_b trim_sl2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xip_sl3 trim_sl3_b trim_sl3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xin_sl3 trim_sl3_b trim_sl3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xip_vm0 trim_vm0_b trim_vm0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xin_vm0 trim_vm0_b trim_vm0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xip_vm1 trim_vm1_b trim_vm1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xin_vm1 trim_vm1_b trim_vm1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xip_vm2 trim_vm2_b trim_vm2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xin_vm2 trim_vm2_b trim_vm2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xip_vm3 trim_vm3_b trim_vm3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum
xin_vm3 trim_vm3_b trim_vm3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ logic, minimum

* ladder, 240 units of 4 kohm
* Every unit is the same 0.35 x 3.055 um res_high_po so that the taps are
* exact ratios of VREF. Tap node tK sits K units above VSS.
* The ladder stays on while the regulators are disabled. A ladder cut at its
* foot by reg_en needs 2.3 us at ss and -40 C to bring both taps within 1 mV,
* because the tap filters recharge through up to 180 kohm, and the sequencer
* releases the switches 1.6 us after reg_en.
xr1   VSS  t1   VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr2   t1   t2   VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr3   t2   t3   VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr4   t3   t4   VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr5   t4   t5   VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr6   t5   t6   VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr7   t6   t7   VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr8   t7   t8   VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr9   t8   t9   VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr10  t9   t10  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr11  t10  t11  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr12  t11  t12  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr13  t12  t13  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr14  t13  t14  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr15  t14  t15  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr16  t15  t16  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr17  t16  t17  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr18  t17  t18  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr19  t18  t19  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr20  t19  t20  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr21  t20  t21  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr22  t21  t22  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr23  t22  t23  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr24  t23  t24  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr25  t24  t25  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr26  t25  t26  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr27  t26  t27  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr28  t27  t28  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr29  t28  t29  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr30  t29  t30  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr31  t30  t31  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr32  t31  t32  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr33  t32  t33  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr34  t33  t34  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr35  t34  t35  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr36  t35  t36  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr37  t36  t37  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr38  t37  t38  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr39  t38  t39  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr40  t39  t40  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr41  t40  t41  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr42  t41  t42  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr43  t42  t43  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr44  t43  t44  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr45  t44  t45  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr46  t45  t46  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr47  t46  t47  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr48  t47  t48  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr49  t48  t49  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr50  t49  t50  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr51  t50  t51  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr52  t51  t52  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr53  t52  t53  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr54  t53  t54  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr55  t54  t55  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr56  t55  t56  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr57  t56  t57  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr58  t57  t58  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr59  t58  t59  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr60  t59  t60  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr61  t60  t61  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr62  t61  t62  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr63  t62  t63  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr64  t63  t64  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr65  t64  t65  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr66  t65  t66  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr67  t66  t67  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr68  t67  t68  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr69  t68  t69  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr70  t69  t70  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr71  t70  t71  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr72  t71  t72  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr73  t72  t73  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr74  t73  t74  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr75  t74  t75  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr76  t75  t76  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr77  t76  t77  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr78  t77  t78  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr79  t78  t79  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr80  t79  t80  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr81  t80  t81  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr82  t81  t82  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr83  t82  t83  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr84  t83  t84  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr85  t84  t85  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr86  t85  t86  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr87  t86  t87  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr88  t87  t88  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr89  t88  t89  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr90  t89  t90  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr91  t90  t91  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr92  t91  t92  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr93  t92  t93  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr94  t93  t94  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr95  t94  t95  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr96  t95  t96  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr97  t96  t97  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr98  t97  t98  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr99  t98  t99  VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr100 t99  t100 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr101 t100 t101 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr102 t101 t102 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr103 t102 t103 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr104 t103 t104 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr105 t104 t105 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr106 t105 t106 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr107 t106 t107 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr108 t107 t108 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr109 t108 t109 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr110 t109 t110 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr111 t110 t111 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr112 t111 t112 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr113 t112 t113 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr114 t113 t114 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr115 t114 t115 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr116 t115 t116 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr117 t116 t117 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr118 t117 t118 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr119 t118 t119 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr120 t119 t120 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr121 t120 t121 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr122 t121 t122 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr123 t122 t123 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr124 t123 t124 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr125 t124 t125 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr126 t125 t126 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr127 t126 t127 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr128 t127 t128 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr129 t128 t129 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr130 t129 t130 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr131 t130 t131 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr132 t131 t132 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr133 t132 t133 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr134 t133 t134 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr135 t134 t135 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr136 t135 t136 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr137 t136 t137 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr138 t137 t138 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr139 t138 t139 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr140 t139 t140 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr141 t140 t141 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr142 t141 t142 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr143 t142 t143 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr144 t143 t144 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr145 t144 t145 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr146 t145 t146 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr147 t146 t147 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr148 t147 t148 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr149 t148 t149 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr150 t149 t150 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr151 t150 t151 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr152 t151 t152 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr153 t152 t153 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr154 t153 t154 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr155 t154 t155 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr156 t155 t156 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr157 t156 t157 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr158 t157 t158 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr159 t158 t159 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr160 t159 t160 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr161 t160 t161 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr162 t161 t162 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr163 t162 t163 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr164 t163 t164 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr165 t164 t165 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr166 t165 t166 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr167 t166 t167 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr168 t167 t168 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr169 t168 t169 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr170 t169 t170 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr171 t170 t171 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr172 t171 t172 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr173 t172 t173 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr174 t173 t174 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr175 t174 t175 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr176 t175 t176 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr177 t176 t177 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr178 t177 t178 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr179 t178 t179 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr180 t179 t180 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr181 t180 t181 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr182 t181 t182 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr183 t182 t183 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr184 t183 t184 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr185 t184 t185 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr186 t185 t186 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr187 t186 t187 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr188 t187 t188 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr189 t188 t189 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr190 t189 t190 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr191 t190 t191 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr192 t191 t192 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr193 t192 t193 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr194 t193 t194 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr195 t194 t195 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr196 t195 t196 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr197 t196 t197 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr198 t197 t198 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr199 t198 t199 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr200 t199 t200 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr201 t200 t201 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr202 t201 t202 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr203 t202 t203 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr204 t203 t204 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr205 t204 t205 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr206 t205 t206 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr207 t206 t207 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr208 t207 t208 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr209 t208 t209 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr210 t209 t210 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr211 t210 t211 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr212 t211 t212 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr213 t212 t213 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr214 t213 t214 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr215 t214 t215 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr216 t215 t216 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr217 t216 t217 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr218 t217 t218 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr219 t218 t219 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr220 t219 t220 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr221 t220 t221 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr222 t221 t222 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr223 t222 t223 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr224 t223 t224 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr225 t224 t225 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr226 t225 t226 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr227 t226 t227 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr228 t227 t228 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr229 t228 t229 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr230 t229 t230 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr231 t230 t231 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr232 t231 t232 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr233 t232 t233 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr234 t233 t234 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr235 t234 t235 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr236 t235 t236 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr237 t236 t237 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr238 t237 t238 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr239 t238 t239 VSS sky130_fd_pr__res_high_po_0p35 l=3.055
xr240 t239 VREF VSS sky130_fd_pr__res_high_po_0p35 l=3.055

* end dummies
xrd1 VSS  VSS  VSS sky130_fd_pr__res_high_po_0p35 l=3.055  $ dummy
xrd2 VSS  VSS  VSS sky130_fd_pr__res_high_po_0p35 l=3.055  $ dummy
xrd3 VREF VREF VSS sky130_fd_pr__res_high_po_0p35 l=3.055  $ dummy
xrd4 VREF VREF VSS sky130_fd_pr__res_high_po_0p35 l=3.055  $ dummy

* vref1 tree, taps 52 to 67
xnsl0_0a t52        trim_sl0_b sl_l1_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_0a t52        trim_sl0   sl_l1_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_0b t53        trim_sl0   sl_l1_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_0b t53        trim_sl0_b sl_l1_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_1a t54        trim_sl0_b sl_l1_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_1a t54        trim_sl0   sl_l1_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_1b t55        trim_sl0   sl_l1_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_1b t55        trim_sl0_b sl_l1_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_2a t56        trim_sl0_b sl_l1_2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_2a t56        trim_sl0   sl_l1_2    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_2b t57        trim_sl0   sl_l1_2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_2b t57        trim_sl0_b sl_l1_2    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_3a t58        trim_sl0_b sl_l1_3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_3a t58        trim_sl0   sl_l1_3    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_3b t59        trim_sl0   sl_l1_3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_3b t59        trim_sl0_b sl_l1_3    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_4a t60        trim_sl0_b sl_l1_4    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_4a t60        trim_sl0   sl_l1_4    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_4b t61        trim_sl0   sl_l1_4    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_4b t61        trim_sl0_b sl_l1_4    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_5a t62        trim_sl0_b sl_l1_5    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_5a t62        trim_sl0   sl_l1_5    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_5b t63        trim_sl0   sl_l1_5    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_5b t63        trim_sl0_b sl_l1_5    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_6a t64        trim_sl0_b sl_l1_6    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_6a t64        trim_sl0   sl_l1_6    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_6b t65        trim_sl0   sl_l1_6    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_6b t65        trim_sl0_b sl_l1_6    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_7a t66        trim_sl0_b sl_l1_7    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_7a t66        trim_sl0   sl_l1_7    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl0_7b t67        trim_sl0   sl_l1_7    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl0_7b t67        trim_sl0_b sl_l1_7    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl1_0a sl_l1_0    trim_sl1_b sl_l2_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl1_0a sl_l1_0    trim_sl1   sl_l2_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl1_0b sl_l1_1    trim_sl1   sl_l2_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl1_0b sl_l1_1    trim_sl1_b sl_l2_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl1_1a sl_l1_2    trim_sl1_b sl_l2_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl1_1a sl_l1_2    trim_sl1   sl_l2_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl1_1b sl_l1_3    trim_sl1   sl_l2_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl1_1b sl_l1_3    trim_sl1_b sl_l2_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl1_2a sl_l1_4    trim_sl1_b sl_l2_2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl1_2a sl_l1_4    trim_sl1   sl_l2_2    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl1_2b sl_l1_5    trim_sl1   sl_l2_2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl1_2b sl_l1_5    trim_sl1_b sl_l2_2    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl1_3a sl_l1_6    trim_sl1_b sl_l2_3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl1_3a sl_l1_6    trim_sl1   sl_l2_3    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl1_3b sl_l1_7    trim_sl1   sl_l2_3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl1_3b sl_l1_7    trim_sl1_b sl_l2_3    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl2_0a sl_l2_0    trim_sl2_b sl_l3_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl2_0a sl_l2_0    trim_sl2   sl_l3_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl2_0b sl_l2_1    trim_sl2   sl_l3_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl2_0b sl_l2_1    trim_sl2_b sl_l3_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl2_1a sl_l2_2    trim_sl2_b sl_l3_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl2_1a sl_l2_2    trim_sl2   sl_l3_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl2_1b sl_l2_3    trim_sl2   sl_l3_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl2_1b sl_l2_3    trim_sl2_b sl_l3_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl3_0a sl_l3_0    trim_sl3_b vref1      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl3_0a sl_l3_0    trim_sl3   vref1      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnsl3_0b sl_l3_1    trim_sl3   vref1      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpsl3_0b sl_l3_1    trim_sl3_b vref1      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC

* vref2 tree, taps 212 to 227
xnvm0_0a t212       trim_vm0_b vm_l1_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_0a t212       trim_vm0   vm_l1_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_0b t213       trim_vm0   vm_l1_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_0b t213       trim_vm0_b vm_l1_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_1a t214       trim_vm0_b vm_l1_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_1a t214       trim_vm0   vm_l1_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_1b t215       trim_vm0   vm_l1_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_1b t215       trim_vm0_b vm_l1_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_2a t216       trim_vm0_b vm_l1_2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_2a t216       trim_vm0   vm_l1_2    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_2b t217       trim_vm0   vm_l1_2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_2b t217       trim_vm0_b vm_l1_2    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_3a t218       trim_vm0_b vm_l1_3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_3a t218       trim_vm0   vm_l1_3    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_3b t219       trim_vm0   vm_l1_3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_3b t219       trim_vm0_b vm_l1_3    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_4a t220       trim_vm0_b vm_l1_4    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_4a t220       trim_vm0   vm_l1_4    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_4b t221       trim_vm0   vm_l1_4    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_4b t221       trim_vm0_b vm_l1_4    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_5a t222       trim_vm0_b vm_l1_5    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_5a t222       trim_vm0   vm_l1_5    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_5b t223       trim_vm0   vm_l1_5    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_5b t223       trim_vm0_b vm_l1_5    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_6a t224       trim_vm0_b vm_l1_6    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_6a t224       trim_vm0   vm_l1_6    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_6b t225       trim_vm0   vm_l1_6    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_6b t225       trim_vm0_b vm_l1_6    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_7a t226       trim_vm0_b vm_l1_7    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_7a t226       trim_vm0   vm_l1_7    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm0_7b t227       trim_vm0   vm_l1_7    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm0_7b t227       trim_vm0_b vm_l1_7    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm1_0a vm_l1_0    trim_vm1_b vm_l2_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm1_0a vm_l1_0    trim_vm1   vm_l2_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm1_0b vm_l1_1    trim_vm1   vm_l2_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm1_0b vm_l1_1    trim_vm1_b vm_l2_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm1_1a vm_l1_2    trim_vm1_b vm_l2_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm1_1a vm_l1_2    trim_vm1   vm_l2_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm1_1b vm_l1_3    trim_vm1   vm_l2_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm1_1b vm_l1_3    trim_vm1_b vm_l2_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm1_2a vm_l1_4    trim_vm1_b vm_l2_2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm1_2a vm_l1_4    trim_vm1   vm_l2_2    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm1_2b vm_l1_5    trim_vm1   vm_l2_2    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm1_2b vm_l1_5    trim_vm1_b vm_l2_2    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm1_3a vm_l1_6    trim_vm1_b vm_l2_3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm1_3a vm_l1_6    trim_vm1   vm_l2_3    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm1_3b vm_l1_7    trim_vm1   vm_l2_3    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm1_3b vm_l1_7    trim_vm1_b vm_l2_3    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm2_0a vm_l2_0    trim_vm2_b vm_l3_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm2_0a vm_l2_0    trim_vm2   vm_l3_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm2_0b vm_l2_1    trim_vm2   vm_l3_0    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm2_0b vm_l2_1    trim_vm2_b vm_l3_0    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm2_1a vm_l2_2    trim_vm2_b vm_l3_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm2_1a vm_l2_2    trim_vm2   vm_l3_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm2_1b vm_l2_3    trim_vm2   vm_l3_1    VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm2_1b vm_l2_3    trim_vm2_b vm_l3_1    VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm3_0a vm_l3_0    trim_vm3_b vref2      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm3_0a vm_l3_0    trim_vm3   vref2      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xnvm3_0b vm_l3_1    trim_vm3   vref2      VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC
xpvm3_0b vm_l3_1    trim_vm3_b vref2      VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, carries no DC

* tap filters
* The OTA inputs hang on 73 and 180 kohm taps while CLK runs in sleep, so a
* femtofarad of coupling would kick them by tens of millivolts. 1 pF gives a
* 0.2 us pole at the weaker tap.
xcf1 vref1 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF
xcf2 vref2 VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22  $ about 1 pF

.ends trim_ladder
