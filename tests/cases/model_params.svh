// Test input of tests/test_model.py (written for the tests, not fitted): fixed parameters of
// model/lewlock_ilfd.sv near those that benches/model.py fits at tt, so that the tests do not
// move when the fit does.
localparam real F0_C0_HZ = 2.588e9;   // free-running output frequency, code 0 (Hz)
localparam real F0_C1_HZ = 2.473e9;   // code 1
localparam real F0_C2_HZ = 2.368e9;   // code 2
localparam real F0_C3_HZ = 2.268e9;   // code 3
localparam real H0       = 0.03;      // H(a) = H0 + H1_PER_V a
localparam real H1_PER_V = 0.22;      // per volt: H = 9.226 % at 0.283 V
localparam real T_BIAS   = 1.2e-9;    // bias delay (s)
localparam real TAU      = 0.15e-9;   // growth time constant (s)
localparam real A_SEED   = 0.7e-3;    // seed (V peak differential, tank)
localparam real A_TANK   = 0.45;      // final tank amplitude (V peak differential)
localparam real AMP_VPP  = 3.8;       // output swing at A_TANK (V peak-to-peak differential)
