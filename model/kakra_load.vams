// ============================================================================
// kakra_load.vams   IF load, trim array and mode branch, one side
// ============================================================================
// Read by the Verilog-A model and by kakra/trim.py, so the trim procedure
// picks its code from the model's own gain step. One parameter a line.
// Resistors, cmim and switches are the kit's values at 27 C, 3.3 V and the
// typical corner; the fitted values come from the load bench's node
// admittance at tt in both modes (fit_load.py in the model folder).

// load resistor, rppd and rsil
parameter real r_load        = 637.8      from (0:inf);   // rppd 2 x 2.24 um and rsil 2 x 89.1 um
parameter real load_rsil     = 0.4912     from [0:1];     // rsil share of RL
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

// trim branches, rppd 0.5 um wide from each node to its midpoint
parameter real r_bit0        = 16.969e3   from (0:inf);   // 33.14 um
parameter real r_bit1        = 8.4834e3   from (0:inf);   // 16.43 um
parameter real r_bit2        = 4.2432e3   from (0:inf);   // 8.08 um
parameter real r_bit3        = 2.1206e3   from (0:inf);   // 3.9 um
parameter real unit_tc1      = 1.59e-4;                   // rppd drift, 1/K, kit models at tt
parameter real unit_tc2      = 3.95e-7;                   // rppd drift, 1/K^2

// midpoint switches, sg13_hv_pmos at L 0.4 um, gate at 0.1 vdd
parameter real r_on0         = 1458.6     from (0:inf);   // 7 um, tt, 27 C, 3.3 V
parameter real r_on1         = 729.3      from (0:inf);   // 14 um
parameter real r_on2         = 364.7      from (0:inf);   // 28 um
parameter real r_on3         = 182.33     from (0:inf);   // 56 um
parameter real ron_tc1       = 3.620e-3;                  // ln(r_on) drift, 1/K, kit models at tt
parameter real ron_tc2       = 1.464e-6;                  // 1/K^2
parameter real ron_vc1       = -0.8016;                   // 1/V, supply about 3.3 V
parameter real ron_vc2       = 0.4974;                    // 1/V^2
parameter real ron_tvc       = -1.822e-3;                 // 1/(K V)
parameter real c_off0        = 3.935e-15  from [0:inf);   // fitted, each midpoint of an off bit
parameter real c_off1        = 3.653e-15  from [0:inf);
parameter real c_off2        = 6.253e-15  from [0:inf);
parameter real c_off3        = 12.11e-15  from [0:inf);

// mode branch and C_IF, on in the 100 MHz mode
parameter real r_mode        = 2.603e3    from (0:inf);   // rppd 0.5 x 4.85 um
parameter real r_on_mode     = 423.2      from (0:inf);   // 24 um, as the trim switches
parameter real c_off_mode    = 2.762e-15  from [0:inf);   // fitted, each midpoint when off
parameter real c_if          = 0.500e-12  from (0:inf);   // cmim 18.2 um square
parameter real r_on_cif      = 161.5      from (0:inf);   // sg13_hv_nmos 12.8 um, gate 0.85 vdd
parameter real c_cif_off     = 15.80e-15  from [0:inf);   // fitted, C_IF's inner node when off
parameter real r_pulldown    = 129.8e3    from (0:inf);   // rhigh 0.5 x 40 um on C_IF's inner node

// node, filter and buffer input
parameter real c_node        = 81.85e-15  from [0:inf);   // fitted
parameter real r_filter      = 1945.5     from (0:inf);   // rppd 1 x 7.3 um, ip/kakra_ifbuf.spice
parameter real g_buffer      = 28.92e-6   from [0:inf);   // fitted, follower input behind the filter
parameter real c_buffer      = 7.507e-15  from [0:inf);   // fitted, follower input behind the filter
