// ============================================================================
// kakra_mixer.va   KAKRA mixer behavioural model
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

// One branch of the trim array: units in parallel (R/units, C*units) to the
// switch drain, which is r_on when the bit is set and the pull-down with the
// drain capacitance when it is not.
`define TRIM_BRANCH(node, unit, drain, units, bit, r_on, c_drain) \
    I(node, unit)  <+ (units) * V(node, unit) / r_unit_t; \
    I(unit, drain) <+ (units) * c_unit * ddt(V(unit, drain)); \
    I(drain, gnd)  <+ V(drain, gnd) * ((bit) / (r_on) + (1 - (bit)) / r_pulldown) \
                      + ddt((1 - (bit)) * (c_drain) * V(drain, gnd));

module kakra_mixer(rf_p, rf_n, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3,
                   iref, vdd, gnd);

inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, iref, vdd, gnd;
electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, iref, vdd, gnd;

// internal nodes
electrical rf_filtered;
electrical load_p, load_n;
electrical unit_p0, unit_p1, unit_p2, unit_p3, drain_p0, drain_p1, drain_p2, drain_p3;
electrical unit_n0, unit_n1, unit_n2, unit_n3, drain_n0, drain_n1, drain_n2, drain_n3;

// ----------------------------------------------------------------------------
// Fitted at each corner
// ----------------------------------------------------------------------------

parameter real r_in         = 50.0     from (0:inf);   // RF input, differential
parameter real rf_pole      = 100e9    from (0:inf);   // transconductor pole, Hz
parameter real gm1          = 8e-3     from (0:inf);   // per-side current over x, S
parameter real gm3          = 0.0;                     // third order, A/V^3
parameter real r_noise      = 200.0    from [0:inf);   // input noise resistance
parameter real r_lo         = 5e3      from (0:inf);   // LO input, differential
parameter real v_switch     = 0.05     from (0:inf);   // tanh scale of the quad
parameter real load_scale   = 1.0      from (0:inf);   // load over its equation, mid code
parameter real buffer_gain  = 0.7      from (0:inf);   // open-circuit, differential
parameter real buffer_cubic = 0.0;                     // third order, 1/V^2
parameter real r_out        = 12.0     from (0:inf);   // each output
parameter real v_out        = 1.4;                     // output DC
parameter real i_supply     = 14e-3    from [0:inf);   // supply current
parameter real r_iref       = 14e3     from (0:inf);   // reference pin

// ----------------------------------------------------------------------------
// IF load and trim array, shared with the trim procedure
// ----------------------------------------------------------------------------

`include "kakra_load.vams"

parameter real bit_width    = 0.05     from (0:inf);   // trim pin decision width, V

real offset, r_load_t, r_unit_t, bit0, bit1, bit2, bit3;
real x, i_rf, lo_switch, v_load, v_open;

analog begin

    // trim code from the static pins
    bit0 = 0.5 * (1 + tanh((V(trim0, gnd) - 0.5 * V(vdd, gnd)) / bit_width));
    bit1 = 0.5 * (1 + tanh((V(trim1, gnd) - 0.5 * V(vdd, gnd)) / bit_width));
    bit2 = 0.5 * (1 + tanh((V(trim2, gnd) - 0.5 * V(vdd, gnd)) / bit_width));
    bit3 = 0.5 * (1 + tanh((V(trim3, gnd) - 0.5 * V(vdd, gnd)) / bit_width));

    // load drift about 27 C
    offset   = $temperature - `P_CELSIUS0 - 27.0;
    r_load_t = r_load * (1 + load_tc1 * offset + load_tc2 * offset * offset);
    r_unit_t = r_unit * (1 + unit_tc1 * offset + unit_tc2 * offset * offset);

    // RF input, pole and input noise
    // rf_filtered is a unit-conductance node, so its voltage is the RF input
    // through one pole and the noise current is an input noise voltage.
    I(rf_p, rf_n) <+ V(rf_p, rf_n) / r_in;
    I(rf_filtered, gnd) <+ V(rf_filtered, gnd) - V(rf_p, rf_n)
                           + ddt(V(rf_filtered, gnd)) / (2 * `M_PI * rf_pole);
    I(rf_filtered, gnd) <+ white_noise(4 * `P_K * $temperature * r_noise, "input");

    // transconductor
    x    = V(rf_filtered, gnd);
    i_rf = gm1 * x - gm3 * x * x * x;

    // switching quad
    I(lo_p, lo_n) <+ V(lo_p, lo_n) / r_lo;
    lo_switch = tanh(V(lo_p, lo_n) / v_switch);
    I(load_p, gnd) <+  load_scale * i_rf * lo_switch;
    I(load_n, gnd) <+ -load_scale * i_rf * lo_switch;

    // IF load, side p
    I(load_p, gnd) <+ V(load_p, gnd) * (1 / r_load_t + g_buffer)
                      + (c_if + c_buffer) * ddt(V(load_p, gnd));
    `TRIM_BRANCH(load_p, unit_p0, drain_p0, 1, bit0, r_on0, c_drain0)
    `TRIM_BRANCH(load_p, unit_p1, drain_p1, 2, bit1, r_on1, c_drain1)
    `TRIM_BRANCH(load_p, unit_p2, drain_p2, 4, bit2, r_on2, c_drain2)
    `TRIM_BRANCH(load_p, unit_p3, drain_p3, 8, bit3, r_on3, c_drain3)

    // IF load, side n
    I(load_n, gnd) <+ V(load_n, gnd) * (1 / r_load_t + g_buffer)
                      + (c_if + c_buffer) * ddt(V(load_n, gnd));
    `TRIM_BRANCH(load_n, unit_n0, drain_n0, 1, bit0, r_on0, c_drain0)
    `TRIM_BRANCH(load_n, unit_n1, drain_n1, 2, bit1, r_on1, c_drain1)
    `TRIM_BRANCH(load_n, unit_n2, drain_n2, 4, bit2, r_on2, c_drain2)
    `TRIM_BRANCH(load_n, unit_n3, drain_n3, 8, bit3, r_on3, c_drain3)

    // IF buffer into the output pins
    v_load = V(load_p, load_n);
    v_open = buffer_gain * v_load - buffer_cubic * v_load * v_load * v_load;
    I(if_p, gnd) <+ (V(if_p, gnd) - v_out - 0.5 * v_open) / r_out;
    I(if_n, gnd) <+ (V(if_n, gnd) - v_out + 0.5 * v_open) / r_out;

    // supply and reference
    I(vdd, gnd)  <+ i_supply;
    I(iref, gnd) <+ V(iref, gnd) / r_iref;
end

endmodule
