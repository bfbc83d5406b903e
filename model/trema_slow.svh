// trema_analog parameters, corner slow (ss, 1.08 V, -40.0 C)
// Written by benches/model.tcl (make model-params) from ngspice runs of the transistors with
// trema_core extracted from its layout: supply levels of 1.08 and 1.32 V at -40, 32.5 and 105 C,
// an ac run from vdd to vref, a start-up, a supply fall at 1 mV/us and test mode at the pad,
// at the corner's supply and temperature. Do not edit.
localparam string corner_name = "slow";
localparam real supply_low_v         = 1.08;
localparam real supply_high_v        = 1.32;
localparam real vref_low_v           = 0.604087729;
localparam real vref_low_tc1         = 7.73315482e-06;
localparam real vref_low_tc2         = -1.30508899e-08;
localparam real vref_high_v          = 0.603828093;
localparam real vref_high_tc1        = 1.68457593e-05;
localparam real vref_high_tc2        = -3.0578965e-08;
localparam real vbe1_low_v           = 0.579140762;
localparam real vbe1_low_tc1         = -0.00162258915;
localparam real vbe1_low_tc2         = -4.83743615e-07;
localparam real vbe1_high_v          = 0.579156785;
localparam real vbe1_high_tc1        = -0.00162238313;
localparam real vbe1_high_tc2        = -4.83699917e-07;
localparam real vb_low_v             = 0.579199544;
localparam real vb_low_tc1           = -0.00162365208;
localparam real vb_low_tc2           = -4.84725888e-07;
localparam real vb_high_v            = 0.579235201;
localparam real vb_high_tc1          = -0.00162318308;
localparam real vb_high_tc2          = -4.84939821e-07;
localparam real vbe2_low_v           = 0.524287947;
localparam real vbe2_low_tc1         = -0.00181331339;
localparam real vbe2_low_tc2         = -5.17618293e-07;
localparam real vbe2_high_v          = 0.524299551;
localparam real vbe2_high_tc1        = -0.00181315963;
localparam real vbe2_high_tc2        = -5.17671231e-07;
localparam real trim_step            = 0.00492538018;
localparam real supply_hf_gain       = 0.0050882331;
localparam real supply_resonance_hz  = 727779.805;
localparam real supply_q             = 0.193196832;
localparam real supply_peak_gain     = 0.0511173029;
localparam real valid_vdd_v          = 0.945684862;
localparam real fall_step_v          = 0.01;
localparam real startup_delay_s      = 2.41490997e-06;
localparam real startup_tau_s        = 2.86696793e-06;
localparam real buffer_slew_v_per_s  = 57740.9826;
localparam real buffer_tau_s         = 7.33578021e-07;
localparam int fall_points = 15;

function automatic real fall_table(input int index);
    case (index)
        0: return 0.000000e+00;
        1: return 4.894967e-05;
        2: return 1.148616e-04;
        3: return 1.809214e-04;
        4: return 2.520511e-04;
        5: return 3.305103e-04;
        6: return 4.206135e-04;
        7: return 5.331269e-04;
        8: return 6.990203e-04;
        9: return 1.001034e-03;
        10: return 1.558322e-03;
        11: return 2.387877e-03;
        12: return 3.511876e-03;
        13: return 5.126364e-03;
        14: return 7.561205e-03;
        default: return 0.0;
    endcase
endfunction
