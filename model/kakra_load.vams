// ============================================================================
// kakra_load.vams   IF load and trim array parameters, one side
// ============================================================================
// Read by the Verilog-A model and by kakra/trim.py, so the trim procedure
// picks its code from the model's own gain step. One parameter a line.

parameter real r_load     = 560.0      from (0:inf);   // RL at 27 C, rppd and rsil
parameter real load_tc1   = 1.542e-3;                  // RL drift, 1/K
parameter real load_tc2   = 3.13e-7;                   // RL drift, 1/K^2
parameter real unit_tc1   = 1.59e-4;                   // unit drift, 1/K
parameter real unit_tc2   = 3.95e-7;                   // unit drift, 1/K^2
parameter real c_if       = 0.5e-12    from [0:inf);   // IF node cmim
parameter real r_unit     = 14.4e3     from (0:inf);   // unit rppd
parameter real c_unit     = 1e-12      from (0:inf);   // unit cmim
parameter real r_pulldown = 500e3      from (0:inf);   // switch drain pull-down
parameter real r_on0      = 280.0      from (0:inf);   // switch on-resistance, bit 0
parameter real r_on1      = 140.0      from (0:inf);
parameter real r_on2      = 70.0       from (0:inf);
parameter real r_on3      = 35.0       from (0:inf);
parameter real c_drain0   = 12e-15     from [0:inf);   // switch drain, bit 0
parameter real c_drain1   = 24e-15     from [0:inf);
parameter real c_drain2   = 48e-15     from [0:inf);
parameter real c_drain3   = 96e-15     from [0:inf);
parameter real g_buffer   = 0.0        from [0:inf);   // buffer input conductance
parameter real c_buffer   = 30e-15     from [0:inf);   // buffer input capacitance
