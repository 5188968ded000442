// ============================================================================
// kakra_mixer.va   KAKRA mixer behavioural model
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

// One trim or mode branch of one side: a resistor from the node to its
// midpoint, which carries its switch's junction. The switch itself joins
// the two sides' midpoints and is written once for both.
`define MIDPOINT_BRANCH(node, midpoint, resistor, c_off) \
    I(node, midpoint) <+ V(node, midpoint) / (resistor); \
    I(midpoint, gnd)  <+ (c_off) * ddt(V(midpoint, gnd));

// One side of the IF node: RL and the node capacitance, C_IF toward its
// switched inner node, and the filter resistor to the buffer input.
`define LOAD_NODE(node, cif, base) \
    I(node, gnd)  <+ V(node, gnd) / r_load_t + c_node * ddt(V(node, gnd)); \
    I(node, cif)  <+ c_if_t * ddt(V(node, cif)); \
    I(cif, gnd)   <+ V(cif, gnd) / r_pulldown_t + c_cif_off * ddt(V(cif, gnd)); \
    I(node, base) <+ V(node, base) / r_filter_t; \
    I(base, gnd)  <+ g_buffer * V(base, gnd) + c_buffer * ddt(V(base, gnd));

module kakra_mixer(rf_p, rf_n, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, ifsel,
                   iref, vdd, gnd);

inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, ifsel, iref, vdd, gnd;
electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, trim0, trim1, trim2, trim3, ifsel, iref, vdd, gnd;

// internal nodes
electrical rf_filtered;
electrical load_p, load_n, base_p, base_n;
electrical cif_p, cif_n, mode_p, mode_n;
electrical mid_p0, mid_p1, mid_p2, mid_p3, mid_n0, mid_n1, mid_n2, mid_n3;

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

real offset, supply, rppd, rsil, rppd_t, r_load_t, r_mode_t, r_filter_t, r_pulldown_t;
real switch_t, c_if_t, bit0, bit1, bit2, bit3, mode;
real x, i_rf, lo_switch, v_base, v_open;

analog begin

    // trim code from the static pins
    bit0 = 0.5 * (1 + tanh((V(trim0, gnd) - 0.5 * V(vdd, gnd)) / bit_width));
    bit1 = 0.5 * (1 + tanh((V(trim1, gnd) - 0.5 * V(vdd, gnd)) / bit_width));
    bit2 = 0.5 * (1 + tanh((V(trim2, gnd) - 0.5 * V(vdd, gnd)) / bit_width));
    bit3 = 0.5 * (1 + tanh((V(trim3, gnd) - 0.5 * V(vdd, gnd)) / bit_width));

    // IF mode from its pin, 1 in the 1 GHz mode
    mode = 0.5 * (1 + tanh((V(ifsel, gnd) - 0.5 * V(vdd, gnd)) / bit_width));

    // resistors, cmim and switches at the part's process, drift about 27 C
    // and 3.3 V
    offset       = $temperature - `P_CELSIUS0 - 27.0;
    supply       = V(vdd, gnd) - 3.3;
    rppd         = rppd_sheet / rppd_typical;
    rsil         = rsil_sheet / rsil_typical;
    r_load_t     = r_load * ((1 - load_rsil) * rppd + load_rsil * rsil)
                   * (1 + load_tc1 * offset + load_tc2 * offset * offset);
    rppd_t       = rppd * (1 + unit_tc1 * offset + unit_tc2 * offset * offset);
    r_mode_t     = r_mode * rppd_t;
    r_filter_t   = r_filter * rppd_t;
    r_pulldown_t = r_pulldown * rhigh_sheet / rhigh_typical;
    switch_t     = exp(ron_tc1 * offset + ron_tc2 * offset * offset + ron_vc1 * supply
                       + ron_vc2 * supply * supply + ron_tvc * offset * supply);
    c_if_t       = c_if * cmim_scale;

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

    // IF load, both sides
    `LOAD_NODE(load_p, cif_p, base_p)
    `LOAD_NODE(load_n, cif_n, base_n)
    I(cif_p, cif_n) <+ (1 - mode) * V(cif_p, cif_n) / r_on_cif;

    // mode branch, on in the 100 MHz mode
    `MIDPOINT_BRANCH(load_p, mode_p, r_mode_t, c_off_mode)
    `MIDPOINT_BRANCH(load_n, mode_n, r_mode_t, c_off_mode)
    I(mode_p, mode_n) <+ (1 - mode) * V(mode_p, mode_n) / (r_on_mode * switch_t);

    // trim array
    `MIDPOINT_BRANCH(load_p, mid_p0, r_bit0 * rppd_t, c_off0)
    `MIDPOINT_BRANCH(load_n, mid_n0, r_bit0 * rppd_t, c_off0)
    I(mid_p0, mid_n0) <+ bit0 * V(mid_p0, mid_n0) / (r_on0 * switch_t);
    `MIDPOINT_BRANCH(load_p, mid_p1, r_bit1 * rppd_t, c_off1)
    `MIDPOINT_BRANCH(load_n, mid_n1, r_bit1 * rppd_t, c_off1)
    I(mid_p1, mid_n1) <+ bit1 * V(mid_p1, mid_n1) / (r_on1 * switch_t);
    `MIDPOINT_BRANCH(load_p, mid_p2, r_bit2 * rppd_t, c_off2)
    `MIDPOINT_BRANCH(load_n, mid_n2, r_bit2 * rppd_t, c_off2)
    I(mid_p2, mid_n2) <+ bit2 * V(mid_p2, mid_n2) / (r_on2 * switch_t);
    `MIDPOINT_BRANCH(load_p, mid_p3, r_bit3 * rppd_t, c_off3)
    `MIDPOINT_BRANCH(load_n, mid_n3, r_bit3 * rppd_t, c_off3)
    I(mid_p3, mid_n3) <+ bit3 * V(mid_p3, mid_n3) / (r_on3 * switch_t);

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
