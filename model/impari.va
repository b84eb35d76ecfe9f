// Behavioural model of the Impari sub-harmonic mixer (subcircuit impari in spice/impari.spice)
//
// The LO voltage and its time derivative stand in for the polyphase filter's I and Q
// outputs, and the product of the two quads' switching is the commutation at 2 f_lo. The
// RF behind the DC block, bent by a3, is multiplied by that switching function, goes
// through the IF pole and leaves through the IF amplifier's output impedance, with a2 and
// v_off added for IIP2 and offset.

`include "constants.vams"
`include "disciplines.vams"

module impari_model(rf, lo_p, lo_n, if_p, if_n, iref, vdd, vss);
    inout rf, lo_p, lo_n, if_p, if_n, iref, vdd, vss;
    electrical rf, lo_p, lo_n, if_p, if_n, iref, vdd, vss;
    electrical lo_mid, rf_dc, if_oc;

    // LO drive and port
    parameter real a_lo = 0.45 from (0:inf);
    parameter real f_lo = 2.6e9 from (0:inf);
    parameter real r_lo = 47 from (0:inf);
    parameter real c_lo = 1.33e-12 from (0:inf);

    // switching of each quad, s1 = quad_product_fundamental(a_sw, knee) from meas/switching.py
    parameter real a_sw = 2.5 from (0:inf);
    parameter real knee = 1 from (0:inf);
    parameter real s1 = 1.0 from (0:inf);

    // RF port and the DC block ahead of the conversion
    parameter real r_in = 50 from (0:inf);
    parameter real c_in = 0 from [0:inf);
    parameter real g_leak = 0;
    parameter real f_block = 100e6 from (0:inf);

    // conversion
    parameter real g_c = 20 from (0:inf);
    parameter real a2 = 0;
    parameter real a3 = 0;
    parameter real v_off = 0;

    // IF port
    parameter real f_if = 1e9 from (0:inf);
    parameter real r_out = 15e3 from (0:inf);
    parameter real c_out = 0 from [0:inf);
    parameter real v_cm = 2.45;
    parameter real r_cm = 10e3 from (0:inf);

    // supply and reference
    parameter real i_dd = 3.7e-3 from [0:inf);
    parameter real r_ref = 10e3 from (0:inf);

    real v_lo, u_i, u_q, s, v, y, v_oc, v_if_cm;

    // Each quad is a degenerated pair: its emitter and base resistance keep it linear
    // further than tanh and then bend it more sharply, and four units a switch at a quarter
    // of the current density bend it more softly. The knee (above 1 sharper, below 1 softer)
    // is fitted from the switching gain at half the LO. With tanh alone and a_sw from the
    // gain at 0 dBm, the model read 1.4 dB high at -9 dBm of LO.
    analog function real knee_tanh;
        input x, p;
        real x, p, power;
        begin
            power = pow(abs(x), p);
            if (power < 1e-6)
                knee_tanh = x;
            else
                knee_tanh = x * pow(tanh(power) / power, 1 / p);
        end
    endfunction

    analog begin
        // quadrature LO and switching
        v_lo = V(lo_p, lo_n);
        u_i = v_lo / a_lo;
        // ddt of the normalised LO keeps the implicit node near 1. Of the raw LO
        // (about 5e9 V/s) it stopped a run at reltol 1e-8 with too small a timestep.
        u_q = ddt(v_lo / (`M_TWO_PI * f_lo * a_lo));
        s = knee_tanh(a_sw * u_i, knee) * knee_tanh(a_sw * u_q, knee);

        // RF behind the DC block, so DC at the pin leaves the gain alone
        I(rf_dc, vss) <+ V(rf_dc, vss) - V(rf, vss);
        I(rf_dc, vss) <+ ddt(V(rf_dc, vss)) / (`M_TWO_PI * f_block);
        v = V(rf, vss) - V(rf_dc, vss);

        // RF nonlinearity and conversion
        y = v + a3 * v * v * v;
        v_oc = 2 * g_c * (s / s1) * y + a2 * v * v + v_off;

        // IF pole of the load and IF amplifier, ahead of the output network's own
        I(if_oc, vss) <+ V(if_oc, vss) - v_oc;
        I(if_oc, vss) <+ ddt(V(if_oc, vss)) / (`M_TWO_PI * f_if);

        // LO port, series R-C into the polyphase filter
        I(lo_p, lo_mid) <+ V(lo_p, lo_mid) / r_lo;
        I(lo_mid, lo_n) <+ c_lo * ddt(V(lo_mid, lo_n));

        // RF port with the 2LO leakage
        I(rf, vss) <+ V(rf, vss) / r_in + c_in * ddt(V(rf, vss)) + g_leak * u_i * u_q;

        // IF port, a Norton source into r_out and c_out. The common-mode legs follow the
        // mean of both pins, so they carry no differential current across the pair.
        I(if_p, if_n) <+ (V(if_p, if_n) - V(if_oc, vss)) / r_out + c_out * ddt(V(if_p, if_n));
        v_if_cm = 0.5 * (V(if_p, vss) + V(if_n, vss));
        I(if_p, vss) <+ (v_if_cm - v_cm) / r_cm;
        I(if_n, vss) <+ (v_if_cm - v_cm) / r_cm;

        // supply and reference
        I(vdd, vss) <+ i_dd;
        I(iref, vss) <+ V(iref, vss) / r_ref;
    end
endmodule
