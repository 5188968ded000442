// ============================================================================
// kakra_mixer.va   KAKRA mixer behavioural model
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

// One branch of the trim array: units in parallel (C*units toward the node,
// then R/units beside the phase caps C_p*units) to the switch drain, which
// is r_on when the bit is set and the drain capacitance when it is not. The
// inner node has its pull-down.
`define TRIM_BRANCH(node, inner, drain, units, bit, r_on, c_drain) \
    I(node, inner)  <+ (units) * c_unit_t * ddt(V(node, inner)); \
    I(inner, gnd)   <+ V(inner, gnd) / r_pulldown_t + (units) * c_mid * ddt(V(inner, gnd)); \
    I(inner, drain) <+ (units) * (V(inner, drain) / r_unit_t + c_phase_t * ddt(V(inner, drain))); \
    I(drain, gnd)   <+ (bit) * V(drain, gnd) / (r_on) + ddt((1 - (bit)) * (c_drain) * V(drain, gnd));

// One side of the IF node: RL and the node capacitance, the mode branch
// (C_IF beside C_M and R_M, on a switch that is on in the 100 MHz mode) and
// the filter resistor to the buffer input.
`define LOAD_NODE(node, mode_mid, mode_drain, base) \
    I(node, gnd) <+ V(node, gnd) / r_load_t + c_node * ddt(V(node, gnd)); \
    I(node, mode_drain)     <+ c_if_t * ddt(V(node, mode_drain)); \
    I(node, mode_mid)       <+ c_mode_t * ddt(V(node, mode_mid)); \
    I(mode_mid, gnd)        <+ c_mode_mid * ddt(V(mode_mid, gnd)); \
    I(mode_mid, mode_drain) <+ V(mode_mid, mode_drain) / r_mode_t; \
    I(mode_drain, gnd) <+ V(mode_drain, gnd) * ((1 - mode) / r_on_mode + mode / r_pulldown_t) \
                          + ddt(mode * c_drain_mode * V(mode_drain, gnd)); \
    I(node, base) <+ V(node, base) / r_filter_t; \
    I(base, gnd)  <+ g_buffer * V(base, gnd) + c_buffer * ddt(V(base, gnd));

module kakra_mixer(rf_p, rf_n, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, ifsel,
                   iref, vdd, gnd);

inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, ifsel, iref, vdd, gnd;
electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, ifsel, iref, vdd, gnd;

// internal nodes
electrical rf_filtered;
electrical load_p, load_n, base_p, base_n;
electrical mode_mid_p, mode_drain_p, mode_mid_n, mode_drain_n;
electrical inner_p0, inner_p1, inner_p2, inner_p3, drain_p0, drain_p1, drain_p2, drain_p3;
electrical inner_n0, inner_n1, inner_n2, inner_n3, drain_n0, drain_n1, drain_n2, drain_n3;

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
parameter real buffer_gain  = 0.7      from (0:inf);   // open-circuit, from the buffer input
parameter real buffer_cubic = 0.0;                     // third order, 1/V^2
parameter real r_out        = 12.0     from (0:inf);   // each output
parameter real v_out        = 1.4;                     // output DC
parameter real i_supply     = 14e-3    from [0:inf);   // supply current
parameter real r_iref       = 14e3     from (0:inf);   // reference pin

// ----------------------------------------------------------------------------
// IF load, trim array and mode branch, shared with the trim procedure
// ----------------------------------------------------------------------------

`include "kakra_load.vams"

parameter real bit_width    = 0.05     from (0:inf);   // trim and mode pin decision width, V

real offset, rppd, rsil, rppd_t, r_load_t, r_unit_t, r_mode_t, r_filter_t, r_pulldown_t;
real c_unit_t, c_phase_t, c_if_t, c_mode_t, bit0, bit1, bit2, bit3, mode;
real x, i_rf, lo_switch, v_base, v_open;

analog begin

    // trim code from the static pins
    bit0 = 0.5 * (1 + tanh((V(trim0, gnd) - 0.5 * V(vdd, gnd)) / bit_width));
    bit1 = 0.5 * (1 + tanh((V(trim1, gnd) - 0.5 * V(vdd, gnd)) / bit_width));
    bit2 = 0.5 * (1 + tanh((V(trim2, gnd) - 0.5 * V(vdd, gnd)) / bit_width));
    bit3 = 0.5 * (1 + tanh((V(trim3, gnd) - 0.5 * V(vdd, gnd)) / bit_width));

    // IF mode from its pin, 1 in the 1 GHz mode
    mode = 0.5 * (1 + tanh((V(ifsel, gnd) - 0.5 * V(vdd, gnd)) / bit_width));

    // resistors and cmim at the part's process, drift about 27 C
    offset       = $temperature - `P_CELSIUS0 - 27.0;
    rppd         = rppd_sheet / rppd_typical;
    rsil         = rsil_sheet / rsil_typical;
    r_load_t     = r_load * ((1 - load_rsil) * rppd + load_rsil * rsil)
                   * (1 + load_tc1 * offset + load_tc2 * offset * offset);
    rppd_t       = rppd * (1 + unit_tc1 * offset + unit_tc2 * offset * offset);
    r_unit_t     = r_unit * rppd_t;
    r_mode_t     = r_mode * rppd_t;
    r_filter_t   = r_filter * rppd_t;
    r_pulldown_t = r_pulldown * rhigh_sheet / rhigh_typical;
    c_unit_t     = c_unit * cmim_scale;
    c_phase_t    = c_phase * cmim_scale;
    c_if_t       = c_if * cmim_scale;
    c_mode_t     = c_mode * cmim_scale;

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
    `LOAD_NODE(load_p, mode_mid_p, mode_drain_p, base_p)
    `TRIM_BRANCH(load_p, inner_p0, drain_p0, 1, bit0, r_on0, c_drain0)
    `TRIM_BRANCH(load_p, inner_p1, drain_p1, 2, bit1, r_on1, c_drain1)
    `TRIM_BRANCH(load_p, inner_p2, drain_p2, 4, bit2, r_on2, c_drain2)
    `TRIM_BRANCH(load_p, inner_p3, drain_p3, 8, bit3, r_on3, c_drain3)

    // IF load, side n
    `LOAD_NODE(load_n, mode_mid_n, mode_drain_n, base_n)
    `TRIM_BRANCH(load_n, inner_n0, drain_n0, 1, bit0, r_on0, c_drain0)
    `TRIM_BRANCH(load_n, inner_n1, drain_n1, 2, bit1, r_on1, c_drain1)
    `TRIM_BRANCH(load_n, inner_n2, drain_n2, 4, bit2, r_on2, c_drain2)
    `TRIM_BRANCH(load_n, inner_n3, drain_n3, 8, bit3, r_on3, c_drain3)

    // IF buffer from behind its filter into the output pins
    v_base = V(base_p, base_n);
    v_open = buffer_gain * v_base - buffer_cubic * v_base * v_base * v_base;
    I(if_p, gnd) <+ (V(if_p, gnd) - v_out - 0.5 * v_open) / r_out;
    I(if_n, gnd) <+ (V(if_n, gnd) - v_out + 0.5 * v_open) / r_out;

    // supply and reference
    I(vdd, gnd)  <+ i_supply;
    I(iref, gnd) <+ V(iref, gnd) / r_iref;
end

endmodule
