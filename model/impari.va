// Behavioural model of the Impari sub-harmonic mixer (subcircuit impari in spice/impari.spice)
//
// The LO voltage and its time derivative stand in for the polyphase filter's I and Q
// outputs, and tanh of their product is the stacked quads' commutation at 2 f_lo. The
// RF pin voltage, bent by a3, is multiplied by that switching function and leaves
// through a Norton source at the IF pins, with a2 and v_off added for IIP2 and offset.

`include "constants.vams"
`include "disciplines.vams"

module impari_model(rf, lo_p, lo_n, if_p, if_n, iref, vdd, vss);
    inout rf, lo_p, lo_n, if_p, if_n, iref, vdd, vss;
    electrical rf, lo_p, lo_n, if_p, if_n, iref, vdd, vss;
    electrical lo_mid;

    // LO drive and port
    parameter real a_lo = 0.45 from (0:inf);
    parameter real f_lo = 2.6e9 from (0:inf);
    parameter real r_lo = 47 from (0:inf);
    parameter real c_lo = 1.33e-12 from (0:inf);

    // switching function, s1 = fundamental(k_sw) from meas/switching.py
    parameter real k_sw = 10 from (0:inf);
    parameter real s1 = 1.2513975716768106 from (0:inf);

    // RF port
    parameter real r_in = 50 from (0:inf);
    parameter real c_in = 0 from [0:inf);
    parameter real g_leak = 0;

    // conversion
    parameter real g_c = 20 from (0:inf);
    parameter real a2 = 0;
    parameter real a3 = 0;
    parameter real v_off = 0;

    // IF port
    parameter real r_out = 200 from (0:inf);
    parameter real v_cm = 2.45;
    parameter real r_cm = 10e3 from (0:inf);

    // supply and reference
    parameter real i_dd = 3.7e-3 from [0:inf);
    parameter real r_ref = 10e3 from (0:inf);

    real v_lo, u_i, u_q, s, v, y, v_oc;

    analog begin
        // quadrature LO and switching
        v_lo = V(lo_p, lo_n);
        u_i = v_lo / a_lo;
        // ddt of the normalised LO keeps the implicit node near 1. Of the raw LO
        // (about 5e9 V/s) it stopped a run at reltol 1e-8 with too small a timestep.
        u_q = ddt(v_lo / (`M_TWO_PI * f_lo * a_lo));
        s = tanh(k_sw * u_i * u_q);

        // RF nonlinearity and conversion
        v = V(rf, vss);
        y = v + a3 * v * v * v;
        v_oc = 2 * g_c * (s / s1) * y + a2 * v * v + v_off;

        // LO port, series R-C into the polyphase filter
        I(lo_p, lo_mid) <+ V(lo_p, lo_mid) / r_lo;
        I(lo_mid, lo_n) <+ c_lo * ddt(V(lo_mid, lo_n));

        // RF port with the 2LO leakage
        I(rf, vss) <+ v / r_in + c_in * ddt(v) + g_leak * u_i * u_q;

        // IF port. The two r_cm legs also lie in series across the pair, so the
        // differential source sees r_out with 2 r_cm in parallel with its load. Keep
        // r_cm well above r_out and the load (10k costs 1 % at a 200 Ohm r_out and a 2k load).
        I(if_p, if_n) <+ (V(if_p, if_n) - v_oc) / r_out;
        I(if_p, vss) <+ (V(if_p, vss) - v_cm) / r_cm;
        I(if_n, vss) <+ (V(if_n, vss) - v_cm) / r_cm;

        // supply and reference
        I(vdd, vss) <+ i_dd;
        I(iref, vss) <+ V(iref, vss) / r_ref;
    end
endmodule
