// trema_analog parameters, corner tt (tt, 1.2 V, 27.0 C)
// Written by benches/model.tcl (make model-params) from ngspice runs of the transistors with
// trema_core extracted from its layout: supply levels of 1.08 and 1.32 V at -40, 32.5 and 105 C,
// an ac run from vdd to vref, a start-up, a supply fall at 1 mV/us and test mode at the pad,
// at the corner's supply and temperature. Do not edit.
localparam string corner_name = "tt";
localparam real supply_low_v         = 1.08;
localparam real supply_high_v        = 1.32;
localparam real vref_low_v           = 0.60065193;
localparam real vref_low_tc1         = 7.91161533e-07;
localparam real vref_low_tc2         = 2.06284813e-08;
localparam real vref_high_v          = 0.60050152;
localparam real vref_high_tc1        = 1.08689007e-05;
localparam real vref_high_tc2        = 1.33692509e-08;
localparam real vbe1_low_v           = 0.573735012;
localparam real vbe1_low_tc1         = -0.00164063242;
localparam real vbe1_low_tc2         = -4.84110644e-07;
localparam real vbe1_high_v          = 0.573760195;
localparam real vbe1_high_tc1        = -0.00164036526;
localparam real vbe1_high_tc2        = -4.8378415e-07;
localparam real vb_low_v             = 0.573740632;
localparam real vb_low_tc1           = -0.00164165739;
localparam real vb_low_tc2           = -4.8425956e-07;
localparam real vb_high_v            = 0.57379707;
localparam real vb_high_tc1          = -0.00164106733;
localparam real vb_high_tc2          = -4.83805841e-07;
localparam real vbe2_low_v           = 0.518842472;
localparam real vbe2_low_tc1         = -0.00183181727;
localparam real vbe2_low_tc2         = -5.1860747e-07;
localparam real vbe2_high_v          = 0.518860838;
localparam real vbe2_high_tc1        = -0.00183162374;
localparam real vbe2_high_tc2        = -5.18439445e-07;
localparam real trim_step            = 0.00493652021;
localparam real supply_hf_gain       = 0.0156028789;
localparam real supply_resonance_hz  = 71779.4291;
localparam real supply_q             = 1.12719746;
localparam real supply_peak_gain     = 0.032016963;
localparam real valid_vdd_v          = 0.883884183;
localparam real fall_step_v          = 0.01;
localparam real startup_delay_s      = 2.33556078e-06;
localparam real startup_tau_s        = 3.10675279e-06;
localparam real buffer_slew_v_per_s  = 75427.0677;
localparam real buffer_tau_s         = 6.83841265e-07;
localparam int fall_points = 21;

function automatic real fall_table(input int index);
    case (index)
        0: return 0.000000e+00;
        1: return 3.999845e-06;
        2: return 7.395264e-06;
        3: return 9.888733e-06;
        4: return 1.116380e-05;
        5: return 1.066430e-05;
        6: return 7.702284e-06;
        7: return 1.037089e-06;
        8: return -1.105806e-05;
        9: return -3.131664e-05;
        10: return -6.399819e-05;
        11: return -1.159590e-04;
        12: return -1.983167e-04;
        13: return -3.298159e-04;
        14: return -5.425639e-04;
        15: return -8.886715e-04;
        16: return -1.433340e-03;
        17: return -2.233912e-03;
        18: return -3.349370e-03;
        19: return -4.855822e-03;
        20: return -6.837119e-03;
        default: return 0.0;
    endcase
endfunction
