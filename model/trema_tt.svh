// trema_analog parameters, corner tt (tt, 1.2 V, 27.0 C)
// Written by benches/model.tcl (make model-params) from ngspice runs of the transistors with
// trema_core extracted from its layout: supply levels of 1.08 and 1.32 V at -40, 32.5 and 105 C,
// an ac run from vdd to vref, a start-up, a supply fall at 1 mV/us and test mode at the pad,
// at the corner's supply and temperature. Do not edit.
localparam string corner_name = "tt";
localparam real supply_low_v         = 1.08;
localparam real supply_high_v        = 1.32;
localparam real vref_low_v           = 0.600661091;
localparam real vref_low_tc1         = -7.45691401e-07;
localparam real vref_low_tc2         = -3.52893222e-09;
localparam real vref_high_v          = 0.600511696;
localparam real vref_high_tc1        = 8.64878532e-06;
localparam real vref_high_tc2        = -2.21901327e-08;
localparam real vbe1_low_v           = 0.573734902;
localparam real vbe1_low_tc1         = -0.00164063334;
localparam real vbe1_low_tc2         = -4.84114764e-07;
localparam real vbe1_high_v          = 0.573760054;
localparam real vbe1_high_tc1        = -0.0016403654;
localparam real vbe1_high_tc2        = -4.83781479e-07;
localparam real vb_low_v             = 0.573740321;
localparam real vb_low_tc1           = -0.00164165971;
localparam real vb_low_tc2           = -4.84272774e-07;
localparam real vb_high_v            = 0.573796678;
localparam real vb_high_tc1          = -0.00164106779;
localparam real vb_high_tc2          = -4.83797653e-07;
localparam real vbe2_low_v           = 0.518842369;
localparam real vbe2_low_tc1         = -0.00183181803;
localparam real vbe2_low_tc2         = -5.18611668e-07;
localparam real vbe2_high_v          = 0.51886071;
localparam real vbe2_high_tc1        = -0.0018316239;
localparam real vbe2_high_tc2        = -5.18436818e-07;
localparam real trim_step            = 0.00493652717;
localparam real supply_hf_gain       = 0.0180341608;
localparam real supply_resonance_hz  = 66680.6769;
localparam real supply_q             = 0.622300285;
localparam real supply_peak_gain     = -0.0322151497;
localparam real valid_vdd_v          = 0.883884181;
localparam real fall_step_v          = 0.01;
localparam real startup_delay_s      = 2.29892677e-06;
localparam real startup_tau_s        = 3.14539002e-06;
localparam real buffer_slew_v_per_s  = 75427.0146;
localparam real buffer_tau_s         = 6.83835673e-07;
localparam int fall_points = 21;

function automatic real fall_table(input int index);
    case (index)
        0: return 0.000000e+00;
        1: return 4.305019e-06;
        2: return 7.960555e-06;
        3: return 1.069051e-05;
        4: return 1.211223e-05;
        5: return 1.172213e-05;
        6: return 8.775976e-06;
        7: return 2.073980e-06;
        8: return -1.015453e-05;
        9: return -3.065909e-05;
        10: return -6.368424e-05;
        11: return -1.162349e-04;
        12: return -1.994632e-04;
        13: return -3.322116e-04;
        14: return -5.468083e-04;
        15: return -8.954865e-04;
        16: return -1.443468e-03;
        17: return -2.248099e-03;
        18: return -3.368577e-03;
        19: return -4.880956e-03;
        20: return -6.868860e-03;
        default: return 0.0;
    endcase
endfunction
