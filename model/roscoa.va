// Behavioural model of Roscoa: the balanced COA all-pass section and integrator, the master tuning law and the amplitude loop.
`include "disciplines.vams"
`include "constants.vams"

// an output stage that stays linear to near its limit m, then flattens: x / (1 + (x/m)^6)^(1/6)
`define limit(x, m) ((x) / pow(1.0 + pow(((x) / (m)) * ((x) / (m)), 3.0), 1.0 / 6.0))

// smooth max(x, 0), step and magnitude, each of width w
`define ramp(x, w) (0.5 * ((x) + sqrt((x) * (x) + (w) * (w))))
`define step(x, w) (0.5 * (1.0 + tanh((x) / (w))))
`define magnitude(x, w) sqrt((x) * (x) + (w) * (w))

// one triode device of a quad: conductance g with the quad's fitted third-order residual, taken as
// g vs tanh(v / vs) = g v (1 - a3 v^2 + ...) so that it stays monotonic at large swings, and its
// share of the gate capacitance at each end
`define triode(a, b, g, w) \
    I(a, b) <+ (w) * (g) * v_soft * tanh(V(a, b) / v_soft); \
    I(a, cm) <+ (w) * 0.5 * c_quad * ddt(V(a, cm)); \
    I(b, cm) <+ (w) * 0.5 * c_quad * ddt(V(b, cm));

// one quad: the G1 devices from AP to P and AN to N, the cross-coupled G2 devices from AP to N
// and AN to P; P - N carries (g1 - g2)(AP - AN)
`define quad(ap, an, p, n, g1, g2, w) \
    `triode(ap, p, g1, w) \
    `triode(an, n, g1, w) \
    `triode(ap, n, g2, w) \
    `triode(an, p, g2, w)

// one COA: the inputs P and N are conveyor X nodes of resistance r_in to VCM; their difference
// current is integrated on the gain node (DC gain a0, pole gbw / a0), lagged by a second pole,
// and copied into OP and out of ON up to the output stage's current limit; each output has its own
// admittance, and a common-mode loop
// holds OP + ON at 2 VCM
`define coa(p, n, op, on, gain, lag, a0, gbw, pole, r_in, g_out, c_out, i_max) \
    I(p, cm) <+ V(p, cm) / (r_in); \
    I(n, cm) <+ V(n, cm) / (r_in); \
    I(gain, VSS) <+ `C_NODE * (ddt(V(gain, VSS)) + `M_TWO_PI * (gbw) / (a0) * V(gain, VSS)) \
                    - (V(p, cm) - V(n, cm)) / (r_in); \
    I(lag, VSS) <+ `C_NODE * (`M_TWO_PI * (pole) * (V(lag, VSS) - V(gain, VSS)) + ddt(V(lag, VSS))); \
    I(op, cm) <+ -`limit(`C_NODE * `M_TWO_PI * (gbw) * V(lag, VSS), i_max) * bias_level \
                 + (g_out) * V(op, cm) + (c_out) * ddt(V(op, cm)) + `G_COMMON * (V(op, cm) + V(on, cm)); \
    I(on, cm) <+ `limit(`C_NODE * `M_TWO_PI * (gbw) * V(lag, VSS), i_max) * bias_level \
                 + (g_out) * V(on, cm) + (c_out) * ddt(V(on, cm)) + `G_COMMON * (V(op, cm) + V(on, cm));

// a capacitor from each node of a pair to VCM, and a pair of capacitors between two pairs
`define shunt(a, b, c) \
    I(a, cm) <+ (c) * ddt(V(a, cm)); \
    I(b, cm) <+ (c) * ddt(V(b, cm));
`define across(a, b, x, y, c) \
    I(a, b) <+ (c) * ddt(V(a, b)); \
    I(x, y) <+ (c) * ddt(V(x, y));

`define C_NODE 1e-12
`define G_COMMON 1e-3
`define G_FORCE 1e-3

module roscoa(VDD, VSS, EN, IBIAS, VMID, VSET, VTUNE, OUTI, OUTQ);
    inout VDD, VSS, EN, IBIAS, VMID, VSET, VTUNE, OUTI, OUTQ;
    electrical VDD, VSS, EN, IBIAS, VMID, VSET, VTUNE, OUTI, OUTQ;

    // CORE NODES
    electrical v1p, v1n, v2p, v2n;      // COA outputs
    electrical p1, n1, p2, n2;          // COA inputs, the virtual grounds
    electrical p2z, n2z;                // integrating capacitors behind the phase lead
    electrical gain1, gain2, lag1, lag2;
    // CONTROL NODES
    electrical cm;                      // VCM
    electrical delay, bias;             // delayed enable, bias tree
    electrical peak, vg4, integ;        // envelope, lower gate of R4, loop integrator
    electrical trim1, trim2;            // offset servo, the trim in series with each COA's N input

    // TUNING LAW
    parameter real v0 = -0.03;          // V, G = (VTUNE - V0) / (Rt Vx)
    parameter real rt = 546e3 from (0:inf);  // ohm, with the source
    parameter real vcm_ratio = 0.5556;  // VCM / VMID
    parameter real vc2 = 1.3;           // V, lower gate of R1 and R3 with VCM at vcm_tune
    parameter real vcm_tune = 0.5;      // V
    parameter real preset = 0.014;      // V, VPRE below VC2
    // QUADS
    parameter real kq = 125e-6 from (0:inf);  // S/V, g1 - g2 = K (VG1 - VG2) + g_zero
    parameter real g_zero = 0.0;        // S
    parameter real g_sum = 80e-6;       // S, g1 + g2 with VG2 = vg_bench and VG1 0.1 V above it
    parameter real vg_bench = 1.3;      // V, VG2 where g_sum was read
    parameter real vs_bench = 0.5;      // V, the sources there
    parameter real a3 = 0.25 from (0:inf);  // 1/V^2, third-order residual of each device
    parameter real c_quad = 70e-15;     // F, gate capacitance of one device
    parameter real r1_ratio = 1.125;    // R1 over R3 and R4
    // COAS
    parameter real a0_1 = 300 from (1:inf);
    parameter real gbw_1 = 20e6 from (0:inf);     // Hz
    parameter real pole_1 = 100e6 from (0:inf);   // Hz
    parameter real r_in_1 = 5e3 from (0:inf);     // ohm
    parameter real g_out_1 = 5e-6;      // S
    parameter real c_out_1 = 0.1e-12;   // F
    parameter real i_max_1 = 25e-6 from (0:inf);  // A, largest output current
    parameter real a0_2 = 300 from (1:inf);
    parameter real gbw_2 = 20e6 from (0:inf);
    parameter real pole_2 = 100e6 from (0:inf);
    parameter real r_in_2 = 5e3 from (0:inf);
    parameter real g_out_2 = 5e-6;
    parameter real c_out_2 = 0.1e-12;
    parameter real i_max_2 = 25e-6 from (0:inf);
    // CAPACITORS, LEAD AND WIRING OF THE CORE
    parameter real c2a = 1.88e-12;      // F, V2 to the all-pass input
    parameter real c2b = 1.67e-12;      // F, V1 back to the all-pass input
    parameter real c4 = 1.67e-12;       // F, V2 back to the integrator input
    parameter real r_lead = 11.4e3;     // ohm, in series with C4
    parameter real c_p1 = 0.0;          // F, from P1 and from N1 to AC ground
    parameter real c_p2 = 0.0;
    parameter real c_v1 = 0.0;
    parameter real c_v2 = 0.0;
    parameter real c_z = 0.0;           // F, at each lead node
    parameter real c_v1_p2 = 0.0;       // F, from V1P to P2 and from V1N to N2, beside R4
    parameter real c_v2_p1 = 0.0;       // F, from V2P to N1 and from V2N to P1, beside R1
    parameter real r_hold = 3e3;        // ohm, across each core pair until the delayed enable
    parameter real q_kick = 110e-15;    // C, into P1 at the delayed enable
    parameter real servo_rate = 100;    // 1/s, trim slew per volt of core offset, slow enough to leave f alone
    // AMPLITUDE LOOP
    parameter real set_gain = 1.0;      // regulated peak of the larger output over VSET - VMID
    parameter real gm_ota = 1e-6;       // S
    parameter real i_ota = 1e-6;        // A
    parameter real c_int = 14.5e-12;    // F
    parameter real r_zero = 500e3;      // ohm, loop zero
    parameter real f_detector = 600e3;  // Hz, loop filter pole on the detector
    parameter real attack = 0.05;       // V, error beyond which the fast attack pulls VG4 up
    parameter real i_attack = 0.2e-6;   // A
    parameter real clamp_low = 0.055;   // V, below VPRE
    parameter real clamp_high = 0.5;    // share of VC1 - VC2 above VC2, the agc's halfway tap
    // OUTPUTS, SUPPLY, ENABLE
    parameter real buffer_gain = 1.0;
    parameter real r_buffer = 1e3;      // ohm
    parameter real idd = 700e-6;        // A
    parameter real t_delay = 3e-6;      // s, EN to the delayed enable
    parameter real t_bias = 0.5e-6;     // s
    parameter real vdd_trip = 1.45;     // V, supply monitor

    real enable, endly, bias_level, vcm, vx, conductance, vc1, vc2_now, vpre, g1, g2, g4, g2_r4, low, high;
    real rectified, error, v_soft;

    analog begin
        // ENABLE, DELAYED ENABLE, SUPPLY MONITOR
        enable = `step(V(EN, VSS) - 0.5 * V(VDD, VSS), 0.05) * `step(V(VDD, VSS) - vdd_trip, 0.01);
        // the delay node charges in t_delay and empties a hundred times faster
        I(delay, VSS) <+ `C_NODE * (ddt(V(delay, VSS))
                         + (V(delay, VSS) - enable) * (enable / t_delay + (1.0 - enable) / (0.01 * t_delay)));
        I(bias, VSS) <+ `C_NODE * (ddt(V(bias, VSS)) + (V(bias, VSS) - enable) / t_bias);
        endly = `step(V(delay, VSS) - 0.5, 0.02);
        bias_level = V(bias, VSS);

        // REFERENCES AND SUPPLY
        vcm = vcm_ratio * V(VMID, VSS);
        V(cm, VSS) <+ vcm;
        I(IBIAS, VDD) <+ 1e-4 * (V(IBIAS, VDD) + 0.65);
        I(VDD, VSS) <+ idd * bias_level;

        // MASTER TUNING LOOP
        // Vx = VCM / 5 across the replica quad, and VC2 = VCM + Vx + Vgs
        vx = 0.2 * `magnitude(vcm, 1e-3);
        conductance = bias_level * `ramp((V(VTUNE, VSS) - v0) / (rt * vx), 1e-8);
        vc2_now = vc2 + 1.2 * (vcm - vcm_tune);
        vc1 = vc2_now + (conductance - g_zero) / kq;
        vpre = vc2_now - preset;

        // QUADS
        v_soft = 1.0 / sqrt(3.0 * a3);
        // each device conducts K (VG - VS - Vt), so g2 follows VC2 - VCM from the bench's levels
        g2 = `ramp(0.5 * (g_sum - 0.1 * kq - g_zero) + kq * (vc2_now - vcm - vg_bench + vs_bench), 1e-9);
        g1 = g2 + conductance;
        g4 = kq * (vc1 - V(vg4, VSS)) + g_zero;
        g2_r4 = `ramp(g1 - g4, 1e-9);
        `quad(v2n, v2p, p1, n1, g1, g2, r1_ratio)
        `quad(v1n, v1p, p1, n1, g1, g2, 1.0)
        `quad(v1p, v1n, p2, n2, g1, g2_r4, 1.0)

        // CAPACITORS, PHASE LEAD, WIRING
        `across(v2p, p1, v2n, n1, c2a)
        `across(v1n, p1, v1p, n1, c2b)
        `across(v2n, p2z, v2p, n2z, c4)
        `across(v1p, p2, v1n, n2, c_v1_p2)
        `across(v2n, p1, v2p, n1, c_v2_p1)
        I(p2, p2z) <+ V(p2, p2z) / r_lead;
        I(n2, n2z) <+ V(n2, n2z) / r_lead;
        `shunt(p1, n1, c_p1)
        `shunt(p2, n2, c_p2)
        `shunt(v1p, v1n, c_v1)
        `shunt(v2p, v2n, c_v2)
        `shunt(p2z, n2z, c_z)

        // COAS
        `coa(p1, n1, v1p, v1n, gain1, lag1, a0_1, gbw_1, pole_1, r_in_1, g_out_1, c_out_1, i_max_1)
        `coa(p2, n2, v2p, v2n, gain2, lag2, a0_2, gbw_2, pole_2, r_in_2, g_out_2, c_out_2, i_max_2)

        // OFFSET SERVO
        // V1 trims COA2's input and V2 trims COA1's input; each trim is a voltage in series with
        // the N input, which the conveyor turns into a current through its input resistance
        I(trim1, VSS) <+ `C_NODE * (ddt(V(trim1, VSS)) - servo_rate * V(v2p, v2n) * endly);
        I(trim2, VSS) <+ `C_NODE * (ddt(V(trim2, VSS)) + servo_rate * V(v1p, v1n) * endly);
        I(cm, n1) <+ V(trim1, VSS) / r_in_1;
        I(cm, n2) <+ V(trim2, VSS) / r_in_2;

        // HOLD AND KICK
        // each pair is shorted until the delayed enable, whose edge kicks the all-pass input
        I(v1p, v1n) <+ V(v1p, v1n) * (1.0 - endly) / r_hold;
        I(v2p, v2n) <+ V(v2p, v2n) * (1.0 - endly) / r_hold;
        I(cm, p1) <+ q_kick * ddt(endly);

        // AMPLITUDE LOOP
        // The detector takes the envelope of the quadrature pair, sqrt(I^2 + Q^2), which is the
        // full-wave peak of either output without its ripple, through the loop filter's pole.
        rectified = sqrt(V(OUTI, VMID) * V(OUTI, VMID) + V(OUTQ, VMID) * V(OUTQ, VMID) + 1e-8);
        I(peak, VSS) <+ `C_NODE * (ddt(V(peak, VSS)) + `M_TWO_PI * f_detector * (V(peak, VSS) - rectified));
        error = V(peak, VSS) - set_gain * V(VSET, VMID);
        // OTA into the zero resistor and the integrating capacitor, held at VPRE until the delayed enable
        I(vg4, VSS) <+ -(i_ota * tanh(gm_ota * error / i_ota) + i_attack * `step(error - attack, 5e-3)) * endly;
        I(vg4, integ) <+ V(vg4, integ) / r_zero;
        I(integ, VSS) <+ c_int * ddt(V(integ, VSS));
        I(integ, VSS) <+ `G_FORCE * (1.0 - endly) * (V(integ, VSS) - vpre);
        I(vg4, VSS) <+ `G_FORCE * (1.0 - endly) * (V(vg4, VSS) - vpre);
        // clamps: G4 never changes sign and never runs far above G
        low = vpre - clamp_low;
        high = vc2_now + clamp_high * (vc1 - vc2_now);
        I(integ, VSS) <+ `G_FORCE * (`ramp(V(integ, VSS) - high, 1e-4) - `ramp(low - V(integ, VSS), 1e-4));

        // OUTPUT BUFFERS
        // their load current comes from the supply: VMID only sees gates
        I(OUTI, VSS) <+ (V(OUTI, VMID) - buffer_gain * V(v1p, v1n) * bias_level) / r_buffer;
        I(OUTQ, VSS) <+ (V(OUTQ, VMID) - buffer_gain * V(v2p, v2n) * bias_level) / r_buffer;
    end
endmodule
