// Behavioural vco_core: tank capacitance and loss, limiting pair, tail trim and enable.
`include "constants.vams"
`include "disciplines.vams"

module vco_core_va(tankp, tankn, vtune, band0, band1, band2, band3, amp0, amp1, amp2, amp3,
                   en, iref, nbias, vdd, vss);
inout tankp, tankn, vtune, band0, band1, band2, band3, amp0, amp1, amp2, amp3, en, iref, nbias, vdd, vss;
electrical tankp, tankn, vtune, band0, band1, band2, band3, amp0, amp1, amp2, amp3, en, iref, nbias, vdd, vss;
electrical enable_state;

// TANK CAPACITANCE, EACH SIDE
parameter real c_fixed = 0.35e-12 from [0:inf);    // band code 0 at v_reference
parameter real c_bit0 = 10e-15;
parameter real c_bit1 = 20e-15;
parameter real c_bit2 = 40e-15;
parameter real c_bit3 = 80e-15;
parameter real c_tune = 50e-15;                    // varactor swing, tanh in vtune
parameter real v_middle = 0.9;
parameter real v_width = 0.4 from (0:inf);
parameter real v_reference = 0.9;

// LINEAR CONDUCTANCE, EACH SIDE
// The tank's own loss plus whatever pair gain the tanh does not carry, so it may be negative.
parameter real g_fixed = 0.2e-3;
parameter real g_bit0 = 0;
parameter real g_bit1 = 0;
parameter real g_bit2 = 0;
parameter real g_bit3 = 0;

// PAIR AND TAIL
parameter real v_limit = 0.1 from (0:inf);          // differential voltage where the pair limits
parameter real limit_ratio = 1.3 from (0:inf);      // limiting current over tail current
parameter real i_code0 = 165e-6 from [0:inf);        // tail current at amp code 0
parameter real i_step = 15e-6 from [0:inf);          // per amp code
parameter real tau_enable = 1e-9 from (0:inf);

// BIAS AND COMMON MODE
parameter real v_common = 0.9;                       // tank DC level while enabled
parameter real g_common = 1e-3 from (0:inf);
parameter real v_nbias = 0.6;                        // enabled, set by the mirror diode
parameter real v_kept = 0;                           // kept minus enabled, in sleep
parameter real r_nbias = 4e3 from (0:inf);           // restore's output and the 2 kohm isolation
parameter real r_keeper = 135e3 from (0:inf);        // keeper stack, switch and isolation, in sleep
parameter real c_nbias = 0.1e-12 from (0:inf);
parameter real i_keeper = 0.9e-6 from [0:inf);       // keeper and restore bias, always on
parameter real r_iref = 30e3 from (0:inf);
parameter real logic_width = 0.05 from (0:inf);

real threshold, bit0, bit1, bit2, bit3, code_amp, enable, c_side, g_side, tail, common;

analog begin
    // PINS AS SMOOTH LOGIC
    threshold = 0.5 * V(vdd, vss);
    bit0 = 0.5 * (1 + tanh((V(band0, vss) - threshold) / logic_width));
    bit1 = 0.5 * (1 + tanh((V(band1, vss) - threshold) / logic_width));
    bit2 = 0.5 * (1 + tanh((V(band2, vss) - threshold) / logic_width));
    bit3 = 0.5 * (1 + tanh((V(band3, vss) - threshold) / logic_width));
    code_amp = 0.5 * (1 + tanh((V(amp0, vss) - threshold) / logic_width))
             + 1.0 * (1 + tanh((V(amp1, vss) - threshold) / logic_width))
             + 2.0 * (1 + tanh((V(amp2, vss) - threshold) / logic_width))
             + 4.0 * (1 + tanh((V(amp3, vss) - threshold) / logic_width));
    enable = 0.5 * (1 + tanh((V(en, vss) - threshold) / logic_width));

    // ENABLE LAG
    I(enable_state) <+ V(enable_state) - enable;
    I(enable_state) <+ ddt(tau_enable * V(enable_state));

    // TANK
    c_side = c_fixed + c_bit0 * bit0 + c_bit1 * bit1 + c_bit2 * bit2 + c_bit3 * bit3
           + c_tune * (tanh((V(vtune, vss) - v_middle) / v_width) - tanh((v_reference - v_middle) / v_width));
    g_side = g_fixed + g_bit0 * bit0 + g_bit1 * bit1 + g_bit2 * bit2 + g_bit3 * bit3;
    common = 0.5 * (V(tankp, vss) + V(tankn, vss));
    I(tankp, vss) <+ ddt(c_side * V(tankp, vss)) + g_side * (V(tankp, vss) - v_common) + g_common * (common - v_common);
    I(tankn, vss) <+ ddt(c_side * V(tankn, vss)) + g_side * (V(tankn, vss) - v_common) + g_common * (common - v_common);

    // PAIR
    // The differential current limits near the tail current. The tank's free common mode
    // lets the complementary pair swing past it, so the limit is fitted, not set to the tail.
    tail = V(enable_state) * (i_code0 + i_step * code_amp);
    I(tankn, tankp) <+ limit_ratio * tail * tanh(V(tankp, tankn) / v_limit);
    I(vdd, vss) <+ tail + i_keeper;

    // BIAS PINS
    // The restore drives nbias while enabled and the keeper holds it near the same level in sleep.
    I(nbias, vss) <+ (V(nbias, vss) - v_nbias - (1 - V(enable_state)) * v_kept)
                     * (V(enable_state) / r_nbias + (1 - V(enable_state)) / r_keeper);
    I(nbias, vss) <+ ddt(c_nbias * V(nbias, vss));
    I(iref, vss) <+ enable * V(iref, vss) / r_iref + 1e-12 * V(iref, vss);
end
endmodule
