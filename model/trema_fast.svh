// trema_analog parameters, corner fast (ff, 1.32 V, 105.0 C)
// Written by benches/model.tcl (make model-params) from ngspice runs of the transistors with
// trema_core extracted from its layout: supply levels of 1.08 and 1.32 V at -40, 32.5 and 105 C,
// an ac run from vdd to vref, a start-up, a supply fall at 1 mV/us and test mode at the pad,
// at the corner's supply and temperature. Do not edit.
localparam string corner_name = "fast";
localparam real supply_low_v         = 1.08;
localparam real supply_high_v        = 1.32;
localparam real vref_low_v           = 0.598260474;
localparam real vref_low_tc1         = -5.00247434e-06;
localparam real vref_low_tc2         = 4.39488333e-08;
localparam real vref_high_v          = 0.598249548;
localparam real vref_high_tc1        = 5.79221975e-06;
localparam real vref_high_tc2        = 3.70865246e-08;
localparam real vbe1_low_v           = 0.570412992;
localparam real vbe1_low_tc1         = -0.00165150163;
localparam real vbe1_low_tc2         = -4.82421677e-07;
localparam real vbe1_high_v          = 0.570447021;
localparam real vbe1_high_tc1        = -0.0016511717;
localparam real vbe1_high_tc2        = -4.8186757e-07;
localparam real vb_low_v             = 0.57038534;
localparam real vb_low_tc1           = -0.00165221379;
localparam real vb_low_tc2           = -4.78948591e-07;
localparam real vb_high_v            = 0.57046095;
localparam real vb_high_tc1          = -0.00165154135;
localparam real vb_high_tc2          = -4.78381332e-07;
localparam real vbe2_low_v           = 0.515494109;
localparam real vbe2_low_tc1         = -0.0018430057;
localparam real vbe2_low_tc2         = -5.17307298e-07;
localparam real vbe2_high_v          = 0.515518722;
localparam real vbe2_high_tc1        = -0.00184278539;
localparam real vbe2_high_tc2        = -5.17104766e-07;
localparam real trim_step            = 0.00495033531;
localparam real supply_hf_gain       = 0.0166250192;
localparam real supply_resonance_hz  = 57279.6031;
localparam real supply_q             = 1.13762729;
localparam real supply_peak_gain     = 0.0326715341;
localparam real valid_vdd_v          = 0.932082477;
localparam real fall_step_v          = 0.01;
localparam real startup_delay_s      = 1.92086116e-06;
localparam real startup_tau_s        = 3.07535265e-06;
localparam real buffer_slew_v_per_s  = 97074.8783;
localparam real buffer_tau_s         = 6.49585848e-07;
localparam int fall_points = 16;

function automatic real fall_table(input int index);
    case (index)
        0: return 0.000000e+00;
        1: return -5.908355e-05;
        2: return -1.266146e-04;
        3: return -2.053355e-04;
        4: return -2.989527e-04;
        5: return -4.128071e-04;
        6: return -5.542509e-04;
        7: return -7.336230e-04;
        8: return -9.651730e-04;
        9: return -1.268173e-03;
        10: return -1.667836e-03;
        11: return -2.195325e-03;
        12: return -2.886742e-03;
        13: return -3.780073e-03;
        14: return -4.911126e-03;
        15: return -6.309405e-03;
        default: return 0.0;
    endcase
endfunction
