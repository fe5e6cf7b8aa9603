// orpine-mixer behavioural model

`include "constants.vams"
`include "disciplines.vams"

module orpine_mixer(rf_p, rf_n, lo_in_p, lo_in_n, if_p, if_n, mute,
                    trim0, trim1, trim2, trim3, trim4, trim5, vcc, vdd_logic, vss);
    inout rf_p, rf_n, lo_in_p, lo_in_n, if_p, if_n, vcc, vss;
    input mute, trim0, trim1, trim2, trim3, trim4, trim5, vdd_logic;
    electrical rf_p, rf_n, lo_in_p, lo_in_n, if_p, if_n, mute;
    electrical trim0, trim1, trim2, trim3, trim4, trim5, vcc, vdd_logic, vss;

    // RF input, each pin to vss
    parameter real r_rf = 1e3 from (0:inf);
    parameter real c_rf = 1e-12 from [0:inf);

    // Transconductor, pin differential voltage to differential collector current
    parameter real gm = 4.5e-3 from (0:inf);
    parameter real k3 = 0.02 from (0:inf);

    // LO input, each pin to vss, and the buffer's gain and limit to the quad bases
    parameter real r_lo = 1e3 from (0:inf);
    parameter real c_lo = 1e-12 from [0:inf);
    parameter real lo_gain = 1.0 from (0:inf);
    parameter real lo_limit = 1.0 from (0:inf);

    // Quad: two exponential pairs that switch as tanh(v_lo/v_switch), c_e at each emitter node
    parameter real v_switch = 0.05 from (0:inf);
    parameter real c_e = 0.3e-12 from [0:inf);

    // Loads, each IF node to vcc, and the capacitance that sets their pole
    parameter real r_load = 1.25e3 from (0:inf);
    parameter real c_load = 0.5e-12 from [0:inf);

    // Static currents: one pair's share of the tail, differential offset, DAC unit, the rest
    parameter real i_quad = 0.6e-3 from (0:inf);
    parameter real i_offset = 0.0;
    parameter real i_unit = 0.73e-6 from [0:inf);
    parameter real i_rest = 6e-3 from [0:inf);

    // Logic inputs, switched at half of vdd_logic
    parameter real v_soft = 0.02 from (0:inf);

    electrical e_a, e_b, share;

    real i_tail, r_e, v_rf, v_lo, enabled, i_pair, v_pair, i_1, i_2, i_3, i_4;
    real threshold, code, steered, dac_p, dac_n;

    analog function real level;
        input v, threshold, soft;
        real v, threshold, soft;
        begin
            level = 0.5*(1 + tanh((v - threshold)/soft));
        end
    endfunction

    analog begin
        // RF and LO input admittances
        I(rf_p, vss) <+ V(rf_p, vss)/r_rf + c_rf*ddt(V(rf_p, vss));
        I(rf_n, vss) <+ V(rf_n, vss)/r_rf + c_rf*ddt(V(rf_n, vss));
        I(lo_in_p, vss) <+ V(lo_in_p, vss)/r_lo + c_lo*ddt(V(lo_in_p, vss));
        I(lo_in_n, vss) <+ V(lo_in_n, vss)/r_lo + c_lo*ddt(V(lo_in_n, vss));

        // Degenerated pair (Hull, section 4.4), v_rf = r_e*i + 2*vt*atanh(i/i_tail), so that
        // i = gm*v - k3*v^3 for small v
        // Solve for V(share) = atanh(i/i_tail) rather than i, so that the current stays inside the
        // tail at any drive and Newton sees a residual that only rises.
        i_tail = pow(2*$vt*gm*gm*gm*gm/(3*k3), 1.0/3);
        r_e = max(1/gm - 2*$vt/i_tail, 0);
        v_rf = V(rf_p, rf_n);
        I(share) <+ (r_e*i_tail*tanh(V(share)) + 2*$vt*V(share) - v_rf)/1e3;
        threshold = 0.5*V(vdd_logic, vss);
        enabled = 1 - level(V(mute, vss), threshold, v_soft);
        i_pair = enabled*i_tail*tanh(V(share));

        // LO at the quad bases, limited as the followers run out of current (fitted over three LO powers)
        v_lo = lo_limit*tanh(lo_gain*V(lo_in_p, lo_in_n)/lo_limit);

        // Collector currents by the exponential law (Hull, section 6.2), e_a fed by if_p's side of
        // the transconductor and e_b by if_n's. The devices are scaled so that i_quad flows at
        // V(e) = 0 with no LO, so the emitter nodes sit near 0 V.
        v_pair = 0.5*v_switch;
        i_1 = 0.5*i_quad*limexp((0.5*v_lo - V(e_a))/v_pair);
        i_2 = 0.5*i_quad*limexp((-0.5*v_lo - V(e_a))/v_pair);
        i_3 = 0.5*i_quad*limexp((0.5*v_lo - V(e_b))/v_pair);
        i_4 = 0.5*i_quad*limexp((-0.5*v_lo - V(e_b))/v_pair);

        // Emitter nodes, where c_e tilts the collector current and gives the switches' own IM3
        // (Hull, sections 6.5 and 8.1)
        I(e_a) <+ c_e*ddt(V(e_a)) + i_quad + 0.5*i_pair - i_1 - i_2;
        I(e_b) <+ c_e*ddt(V(e_b)) + i_quad - 0.5*i_pair - i_3 - i_4;

        // Trim DAC: the code's units to if_p, the rest to if_n, the half step by the mute
        code = level(V(trim0, vss), threshold, v_soft)
             + 2*level(V(trim1, vss), threshold, v_soft)
             + 4*level(V(trim2, vss), threshold, v_soft)
             + 8*level(V(trim3, vss), threshold, v_soft)
             + 16*level(V(trim4, vss), threshold, v_soft)
             + 32*level(V(trim5, vss), threshold, v_soft);
        steered = 0.5*enabled;
        dac_p = i_unit*(code + steered);
        dac_n = i_unit*(63 - code + 0.5 - steered);

        // Loads and IF currents
        I(vcc, if_p) <+ V(vcc, if_p)/r_load;
        I(vcc, if_n) <+ V(vcc, if_n)/r_load;
        I(if_p, vss) <+ c_load*ddt(V(if_p, vss));
        I(if_n, vss) <+ c_load*ddt(V(if_n, vss));
        I(if_p, vss) <+ i_1 + i_4 + 0.5*i_offset + dac_p;
        I(if_n, vss) <+ i_2 + i_3 - 0.5*i_offset + dac_n;

        // Supply current other than the loads
        I(vcc, vss) <+ i_rest;
    end
endmodule
