pair_stack: VSG(p) + VGS(n) + Vswitch + Vdsat(tail) at the enabled operating point
.include benches/blocks/core_bias.spice

.control
op
let vsg_p = v(vdd) - v(tankp)
let vgs_n = v(tankp) - v(tail)
let v_switch = v(tail) - v(xtail.rail)
let vdsat_tail = @m.xtail.xu01.msky130_fd_pr__nfet_01v8[vdsat]
let stack = vsg_p + vgs_n + v_switch + vdsat_tail
let margin = v(vdd) - stack
let vsg_p_mv = 1e3 * vsg_p
let vgs_n_mv = 1e3 * vgs_n
let v_switch_mv = 1e3 * v_switch
let vdsat_tail_mv = 1e3 * vdsat_tail
let stack_mv = 1e3 * stack
let margin_mv = 1e3 * margin
let tail_mv = 1e3 * v(tail)
let i_tail_ua = -1e6 * i(vsupply)
let gm_pair_ms = 0.5e3 * (@m.xpair.xmn1.msky130_fd_pr__nfet_01v8[gm] + @m.xpair.xmp1.msky130_fd_pr__pfet_01v8[gm])
echo "gm_pair_ms = $&gm_pair_ms"
echo "vsg_p_mv = $&vsg_p_mv"
echo "vgs_n_mv = $&vgs_n_mv"
echo "v_switch_mv = $&v_switch_mv"
echo "vdsat_tail_mv = $&vdsat_tail_mv"
echo "stack_mv = $&stack_mv"
echo "margin_mv = $&margin_mv"
echo "tail_mv = $&tail_mv"
echo "i_tail_ua = $&i_tail_ua"
.endc
.end
