// trema_analog parameters, corner fast (ff, 1.32 V, 105.0 C)
// Written by benches/model.tcl (make model-params) from ngspice runs of the transistors with
// trema_core extracted from its layout: supply levels of 1.08 and 1.32 V at -40, 32.5 and 105 C,
// an ac run from vdd to vref, a start-up, a supply fall at 1 mV/us and test mode at the pad,
// at the corner's supply and temperature. Do not edit.
localparam string corner_name = "fast";
localparam real supply_low_v         = 1.08;
localparam real supply_high_v        = 1.32;
localparam real vref_low_v           = 0.598269239;
localparam real vref_low_tc1         = -6.49316968e-06;
localparam real vref_low_tc2         = 2.01307738e-08;
localparam real vref_high_v          = 0.598258254;
localparam real vref_high_tc1        = 3.62729932e-06;
localparam real vref_high_tc2        = 2.19011843e-09;
localparam real vbe1_low_v           = 0.570412889;
localparam real vbe1_low_tc1         = -0.00165150209;
localparam real vbe1_low_tc2         = -4.82422293e-07;
localparam real vbe1_high_v          = 0.570446872;
localparam real vbe1_high_tc1        = -0.00165117226;
localparam real vbe1_high_tc2        = -4.81867599e-07;
localparam real vb_low_v             = 0.570385053;
localparam real vb_low_tc1           = -0.00165221504;
localparam real vb_low_tc2           = -4.78950327e-07;
localparam real vb_high_v            = 0.570460538;
localparam real vb_high_tc1          = -0.00165154294;
localparam real vb_high_tc2          = -4.7838079e-07;
localparam real vbe2_low_v           = 0.515494014;
localparam real vbe2_low_tc1         = -0.0018430061;
localparam real vbe2_low_tc2         = -5.17307634e-07;
localparam real vbe2_high_v          = 0.515518586;
localparam real vbe2_high_tc1        = -0.00184278594;
localparam real vbe2_high_tc2        = -5.17104138e-07;
localparam real trim_step            = 0.00495034773;
localparam real supply_hf_gain       = 0.020150617;
localparam real supply_resonance_hz  = 332659.553;
localparam real supply_q             = 0.76913044;
localparam real supply_peak_gain     = -0.000215351006;
localparam real valid_vdd_v          = 0.931482477;
localparam real fall_step_v          = 0.01;
localparam real startup_delay_s      = 1.90261012e-06;
localparam real startup_tau_s        = 3.11157297e-06;
localparam real buffer_slew_v_per_s  = 97064.6887;
localparam real buffer_tau_s         = 6.49583299e-07;
localparam int fall_points = 16;

function automatic real fall_table(input int index);
    case (index)
        0: return 0.000000e+00;
        1: return -5.380341e-05;
        2: return -1.160598e-04;
        3: return -1.894087e-04;
        4: return -2.777366e-04;
        5: return -3.861775e-04;
        6: return -5.222609e-04;
        7: return -6.961694e-04;
        8: return -9.223466e-04;
        9: return -1.219915e-03;
        10: return -1.614177e-03;
        11: return -2.136356e-03;
        12: return -2.822551e-03;
        13: return -3.710817e-03;
        14: return -4.837168e-03;
        15: return -6.231019e-03;
        default: return 0.0;
    endcase
endfunction
