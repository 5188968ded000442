// ============================================================================
// kakra_load.vams   IF load, trim array and mode branch, one side
// ============================================================================
// Read by the Verilog-A model and by kakra/trim.py, so the trim procedure
// picks its code from the model's own gain step. One parameter a line.
// Resistors and cmim are the kit's values at 27 C and the typical corner;
// the fitted values come from the load bench's node impedance at tt in
// both modes.

// load resistor, rppd and rsil
parameter real r_load        = 588.7      from (0:inf);   // rppd 2 x 2.04 um and rsil 2 x 82.4 um
parameter real load_rsil     = 0.493      from [0:1];     // rsil share of RL
parameter real load_tc1      = 1.542e-3;                  // RL drift, 1/K, kit models at tt
parameter real load_tc2      = 3.13e-7;                   // RL drift, 1/K^2

// process, typical and of the part
// A bench sets the part's values to its corner's, from the kit's corner
// parameters rsh_rppd, rsh_rsil, rsh_rhigh and cap_cpara.
parameter real rppd_typical  = 260.0      from (0:inf);   // ohm/sq
parameter real rsil_typical  = 7.0        from (0:inf);   // ohm/sq
parameter real rhigh_typical = 1360.0     from (0:inf);   // ohm/sq
parameter real rppd_sheet    = 260.0      from (0:inf);
parameter real rsil_sheet    = 7.0        from (0:inf);
parameter real rhigh_sheet   = 1360.0     from (0:inf);
parameter real cmim_scale    = 1.0        from (0:inf);   // cmim over its typical value

// trim unit, cmim toward the node, then rppd with its phase cap
parameter real c_unit        = 0.349e-12  from (0:inf);   // cmim 15.2 um square
parameter real r_unit        = 14.10e3    from (0:inf);   // rppd 0.5 x 27.5 um
parameter real unit_tc1      = 1.59e-4;                   // rppd drift, 1/K, kit models at tt
parameter real unit_tc2      = 3.95e-7;                   // rppd drift, 1/K^2
parameter real c_phase       = 9.02e-15   from [0:inf);   // cmim 2.4 um square across r_unit
parameter real c_mid         = 6.59e-15   from [0:inf);   // fitted, each unit's inner node
parameter real r_pulldown    = 129.8e3    from (0:inf);   // rhigh 0.5 x 40 um, inner nodes and C_IF

// switches, on at 0.84 vdd
parameter real r_on0         = 325.0      from (0:inf);   // one 6.4 um finger, tt and 27 C
parameter real r_on1         = 162.5      from (0:inf);   // two fingers
parameter real r_on2         = 81.2       from (0:inf);   // four fingers
parameter real r_on3         = 40.6       from (0:inf);   // eight fingers
parameter real c_drain0      = 7.19e-15   from [0:inf);   // fitted, off drain with its rppd end
parameter real c_drain1      = 11.3e-15   from [0:inf);
parameter real c_drain2      = 21.7e-15   from [0:inf);
parameter real c_drain3      = 42.4e-15   from [0:inf);

// mode branch, C_IF beside C_M and R_M, on in the 100 MHz mode
parameter real c_if          = 0.500e-12  from (0:inf);   // cmim 18.2 um square
parameter real c_mode        = 3.004e-12  from (0:inf);   // cmim 44.7 um square
parameter real r_mode        = 1105.0     from (0:inf);   // rppd 0.5 x 1.9 um
parameter real c_mode_mid    = 17.5e-15   from [0:inf);   // C_M bottom-plate estimate and R_M end
parameter real r_on_mode     = 40.6       from (0:inf);   // eight fingers, as bit 3
parameter real c_drain_mode  = 29.2e-15   from [0:inf);   // fitted, off switch and C_IF bottom plate

// node, filter and buffer input
parameter real c_node        = 5.67e-15   from [0:inf);   // fitted
parameter real r_filter      = 661.0      from (0:inf);   // rppd 1 x 2.3 um, ip/kakra_ifbuf.spice
parameter real g_buffer      = 23.6e-6    from [0:inf);   // fitted, follower input behind the filter
parameter real c_buffer      = 32.2e-15   from [0:inf);   // fitted, follower input behind the filter
