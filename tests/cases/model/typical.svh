// Hand-written test parameters for tests/test_model.tcl, round values near the typical corner
localparam string corner_name = "test";
localparam real supply_low_v         = 1.08;
localparam real supply_high_v        = 1.32;
localparam real vref_low_v           = 0.6;
localparam real vref_low_tc1         = 2e-6;
localparam real vref_low_tc2         = -3e-7;
localparam real vref_high_v          = 0.6012;
localparam real vref_high_tc1        = 2e-6;
localparam real vref_high_tc2        = -3e-7;
localparam real vbe1_low_v           = 0.57;
localparam real vbe1_low_tc1         = -1.6e-3;
localparam real vbe1_low_tc2         = 0;
localparam real vbe1_high_v          = 0.57;
localparam real vbe1_high_tc1        = -1.6e-3;
localparam real vbe1_high_tc2        = 0;
localparam real vb_low_v             = 0.571;
localparam real vb_low_tc1           = -1.6e-3;
localparam real vb_low_tc2           = 0;
localparam real vb_high_v            = 0.571;
localparam real vb_high_tc1          = -1.6e-3;
localparam real vb_high_tc2          = 0;
localparam real vbe2_low_v           = 0.51;
localparam real vbe2_low_tc1         = -1.8e-3;
localparam real vbe2_low_tc2         = 0;
localparam real vbe2_high_v          = 0.51;
localparam real vbe2_high_tc1        = -1.8e-3;
localparam real vbe2_high_tc2        = 0;
localparam real trim_step            = 0.005;
localparam real supply_hf_gain       = 0.02;
localparam real supply_resonance_hz  = 100000;
localparam real supply_q             = 0.5;
localparam real supply_peak_gain     = 0;
localparam real valid_vdd_v          = 0.9;
localparam real fall_step_v          = 0.1;
localparam real startup_delay_s      = 4e-6;
localparam real startup_tau_s        = 3e-6;
localparam real buffer_slew_v_per_s  = 50000;
localparam real buffer_tau_s         = 1e-6;
localparam int fall_points = 3;

function automatic real fall_table(input int index);
    case (index)
        0: return 0.0;
        1: return -0.002;
        2: return -0.01;
        default: return 0.0;
    endcase
endfunction
