// trema_analog parameters, corner slow (ss, 1.08 V, -40.0 C)
// Written by benches/model.tcl (make model-params) from ngspice runs of the transistors with
// trema_core extracted from its layout: supply levels of 1.08 and 1.32 V at -40, 32.5 and 105 C,
// an ac run from vdd to vref, a start-up, a supply fall at 1 mV/us and test mode at the pad,
// at the corner's supply and temperature. Do not edit.
localparam string corner_name = "slow";
localparam real supply_low_v         = 1.08;
localparam real supply_high_v        = 1.32;
localparam real vref_low_v           = 0.604075088;
localparam real vref_low_tc1         = 9.30721792e-06;
localparam real vref_low_tc2         = 1.31994055e-08;
localparam real vref_high_v          = 0.603817568;
localparam real vref_high_tc1        = 1.90536877e-05;
localparam real vref_high_tc2        = 5.09590107e-09;
localparam real vbe1_low_v           = 0.579140875;
localparam real vbe1_low_tc1         = -0.0016225908;
localparam real vbe1_low_tc2         = -4.83773345e-07;
localparam real vbe1_high_v          = 0.57915692;
localparam real vbe1_high_tc1        = -0.00162238003;
localparam real vbe1_high_tc2        = -4.83655632e-07;
localparam real vb_low_v             = 0.579199853;
localparam real vb_low_tc1           = -0.00162365667;
localparam real vb_low_tc2           = -4.84807787e-07;
localparam real vb_high_v            = 0.579235574;
localparam real vb_high_tc1          = -0.00162317448;
localparam real vb_high_tc2          = -4.84818076e-07;
localparam real vbe2_low_v           = 0.524288047;
localparam real vbe2_low_tc1         = -0.00181331488;
localparam real vbe2_low_tc2         = -5.17644958e-07;
localparam real vbe2_high_v          = 0.524299671;
localparam real vbe2_high_tc1        = -0.00181315682;
localparam real vbe2_high_tc2        = -5.1763158e-07;
localparam real trim_step            = 0.00492537566;
localparam real supply_hf_gain       = 0.00683373377;
localparam real supply_resonance_hz  = 74131.0241;
localparam real supply_q             = 0.805378441;
localparam real supply_peak_gain     = 0.0352665285;
localparam real valid_vdd_v          = 0.94468486;
localparam real fall_step_v          = 0.01;
localparam real startup_delay_s      = 2.22752051e-06;
localparam real startup_tau_s        = 3.16826014e-06;
localparam real buffer_slew_v_per_s  = 57740.1583;
localparam real buffer_tau_s         = 7.33548814e-07;
localparam int fall_points = 15;

function automatic real fall_table(input int index);
    case (index)
        0: return 0.000000e+00;
        1: return -5.430806e-05;
        2: return 8.227853e-06;
        3: return 7.439888e-05;
        4: return 1.455807e-04;
        5: return 2.239282e-04;
        6: return 3.135755e-04;
        7: return 4.246922e-04;
        8: return 5.865276e-04;
        9: return 8.780579e-04;
        10: return 1.418451e-03;
        11: return 2.232899e-03;
        12: return 3.339977e-03;
        13: return 4.927488e-03;
        14: return 7.322169e-03;
        default: return 0.0;
    endcase
endfunction
