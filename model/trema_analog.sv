// TREMA analog macro, real-number model

`timescale 1ns / 1ps

module trema_analog (
    input  real        vdd,
    input  real        temp,
    input  logic [3:0] trim,
    input  logic       test_en,
    input  logic [1:0] sel,
    output real        vref,
    output real        pad,
    output logic       pad_z
);

    // Corner parameters, fitted by benches/model.tcl
    // Compile with -I model and, for another corner, -DTREMA_PARAMETERS=\"trema_slow.svh\".
`ifndef TREMA_PARAMETERS
`define TREMA_PARAMETERS "trema_tt.svh"
`endif
`include `TREMA_PARAMETERS

    // Model settings
    localparam real reference_temp = 27.0;
    localparam real step_ns = 10.0;
    localparam real step_s = step_ns * 1.0e-9;
    localparam real untrimmed_code = 8.0;
    localparam real pi = 3.141592653589793;
    localparam real cold_limit = -40.0;
    localparam real hot_limit = 105.0;
    localparam real supply_margin_v = 0.1;

    // Node values and the node that the buffer follows, readable by a bench
    real vbe1, vb, vbe2, selected;

    // Supply path and start-up state
    real supply_slow, supply_rate;
    int substeps;
    real powered_s;
    real envelope;
    bit was_valid;

    // Warnings, each given once until the cause goes away
    bit warned_supply, warned_trim, warned_test, warned_temp, warned_high;

    function automatic real not_a_number();
        return $bitstoreal(64'h7ff8000000000000);
    endfunction

    function automatic bit is_number(input real value);
        return value == value;
    endfunction

    function automatic real polynomial(input real c0, input real c1, input real c2, input real offset);
        return c0 + c1 * offset + c2 * offset * offset;
    endfunction

    // Static value between the two supply ends, straight in the supply
    function automatic real between_ends(input real low, input real high, input real supply);
        return low + (high - low) * (supply - supply_low_v) / (supply_high_v - supply_low_v);
    endfunction

    // VREF change below the range, from the corner's slow supply fall
    function automatic real fall_shift(input real supply);
        real position;
        int index;
        position = (supply_low_v - supply) / fall_step_v;
        if (position <= 0.0) return 0.0;
        index = $rtoi(position);
        if (index >= fall_points - 1) return fall_table(fall_points - 1);
        return fall_table(index) + (fall_table(index + 1) - fall_table(index)) * (position - index);
    endfunction

    // Node values at a temperature and a settled supply
    function automatic real vref_static(input real offset, input real supply);
        real low;
        low = polynomial(vref_low_v, vref_low_tc1, vref_low_tc2, offset);
        if (supply < supply_low_v) return low + fall_shift(supply);
        return between_ends(low, polynomial(vref_high_v, vref_high_tc1, vref_high_tc2, offset), supply);
    endfunction

    function automatic real node_static(input real low, input real high, input real supply);
        return between_ends(low, high, supply < supply_low_v ? supply_low_v : supply);
    endfunction

    // Check every parameter against a plausible range
    task automatic check_range(input string name, input real value, input real lowest, input real highest,
            input string unit);
        if (!is_number(value) || value < lowest || value > highest)
            $fatal(1, "trema_analog: %s = %g is outside %g to %g %s (%s)", name, value, lowest, highest, unit,
                `TREMA_PARAMETERS);
    endtask

    initial begin
        check_range("supply_low_v", supply_low_v, 0.9, 1.2, "V");
        check_range("supply_high_v", supply_high_v, supply_low_v + 0.05, 1.5, "V");
        check_range("vref_low_v", vref_low_v, 0.5, 0.7, "V");
        check_range("vref_high_v", vref_high_v, 0.5, 0.7, "V");
        check_range("vref_low_tc1", vref_low_tc1, -1e-4, 1e-4, "V/C");
        check_range("vref_high_tc1", vref_high_tc1, -1e-4, 1e-4, "V/C");
        check_range("vref_low_tc2", vref_low_tc2, -1e-6, 1e-6, "V/C2");
        check_range("vref_high_tc2", vref_high_tc2, -1e-6, 1e-6, "V/C2");
        check_range("vbe1_low_v", vbe1_low_v, 0.4, 0.9, "V");
        check_range("vbe1_high_v", vbe1_high_v, 0.4, 0.9, "V");
        check_range("vb_low_v", vb_low_v, 0.4, 0.9, "V");
        check_range("vb_high_v", vb_high_v, 0.4, 0.9, "V");
        check_range("vbe2_low_v", vbe2_low_v, 0.3, 0.9, "V");
        check_range("vbe2_high_v", vbe2_high_v, 0.3, 0.9, "V");
        check_range("vbe1_low_tc1", vbe1_low_tc1, -3e-3, -5e-4, "V/C");
        check_range("vbe1_high_tc1", vbe1_high_tc1, -3e-3, -5e-4, "V/C");
        check_range("vb_low_tc1", vb_low_tc1, -3e-3, -5e-4, "V/C");
        check_range("vb_high_tc1", vb_high_tc1, -3e-3, -5e-4, "V/C");
        check_range("vbe2_low_tc1", vbe2_low_tc1, -3e-3, -5e-4, "V/C");
        check_range("vbe2_high_tc1", vbe2_high_tc1, -3e-3, -5e-4, "V/C");
        check_range("vbe1_low_tc2", vbe1_low_tc2, -1e-5, 1e-5, "V/C2");
        check_range("vbe1_high_tc2", vbe1_high_tc2, -1e-5, 1e-5, "V/C2");
        check_range("vb_low_tc2", vb_low_tc2, -1e-5, 1e-5, "V/C2");
        check_range("vb_high_tc2", vb_high_tc2, -1e-5, 1e-5, "V/C2");
        check_range("vbe2_low_tc2", vbe2_low_tc2, -1e-5, 1e-5, "V/C2");
        check_range("vbe2_high_tc2", vbe2_high_tc2, -1e-5, 1e-5, "V/C2");
        check_range("trim_step", trim_step, 1e-3, 2e-2, "of VREF a code");
        check_range("supply_hf_gain", supply_hf_gain, -0.5, 0.5, "V/V");
        check_range("supply_resonance_hz", supply_resonance_hz, 1.0, 1e8, "Hz");
        check_range("supply_q", supply_q, 0.05, 20.0, "");
        check_range("supply_peak_gain", supply_peak_gain, -0.5, 0.5, "V/V");
        check_range("valid_vdd_v", valid_vdd_v, 0.5, supply_low_v, "V");
        check_range("fall_step_v", fall_step_v, 1e-3, 0.1, "V");
        check_range("fall_points", fall_points, 2, 1000, "points");
        check_range("fall table end", supply_low_v - (fall_points - 1) * fall_step_v, 0.0, valid_vdd_v, "V");
        for (int index = 0; index < fall_points; index++)
            check_range($sformatf("fall_table(%0d)", index), fall_table(index), -0.1, 0.1, "V");
        check_range("startup_delay_s", startup_delay_s, 0.0, 1e-3, "s");
        check_range("startup_tau_s", startup_tau_s, 1e-8, 1e-3, "s");
        check_range("buffer_slew_v_per_s", buffer_slew_v_per_s, 1e3, 1e9, "V/s");
        check_range("buffer_tau_s", buffer_tau_s, 1e-9, 1e-3, "s");

        supply_slow = 0.0;
        supply_rate = 0.0;
        substeps = $rtoi(2.0 * pi * supply_resonance_hz * (1.0 + 1.0 / supply_q) * step_s / 0.05) + 1;
        powered_s = 0.0;
        envelope = 0.0;
        was_valid = 0;
        vref = not_a_number();
        vbe1 = not_a_number();
        vb = not_a_number();
        vbe2 = not_a_number();
        pad = 0.0;
        pad_z = 1'b1;
    end

    // Advance the model by one step
    always #(step_ns) begin
        real offset, scale, omega, h;
        bit valid;

        // Pass the supply through the fitted resonant pair, in substeps short against its period
        omega = 2.0 * pi * supply_resonance_hz;
        h = step_s / substeps;
        if (is_number(vdd))
            for (int index = 0; index < substeps; index++) begin
                supply_rate = supply_rate + h * (omega * omega * (vdd - supply_slow) - omega / supply_q * supply_rate);
                supply_slow = supply_slow + h * supply_rate;
            end

        // Start up once the supply is above the lowest working supply
        valid = is_number(vdd) && vdd >= valid_vdd_v;
        if (!valid) begin
            powered_s = 0.0;
            envelope = 0.0;
            if (was_valid && !warned_supply) begin
                $display("Warning: trema_analog: at %0t vdd = %g V, below %g V; vref is invalid (NaN) until the supply is back",
                    $time, vdd, valid_vdd_v);
                warned_supply = 1;
            end
        end else begin
            warned_supply = 0;
            powered_s = powered_s + step_s;
            if (powered_s > startup_delay_s)
                envelope = 1.0 - $exp(-(powered_s - startup_delay_s) / startup_tau_s);
        end
        was_valid = was_valid || valid;

        // Warn outside the characterised range
        if ((temp < cold_limit || temp > hot_limit) && !warned_temp) begin
            $display("Warning: trema_analog: temp = %g C is outside %g to %g C; the model extrapolates",
                temp, cold_limit, hot_limit);
            warned_temp = 1;
        end
        if (vdd > supply_high_v + supply_margin_v && !warned_high) begin
            $display("Warning: trema_analog: vdd = %g V is above %g V; the model extrapolates", vdd, supply_high_v);
            warned_high = 1;
        end

        // Evaluate the nodes
        offset = temp - reference_temp;
        vbe1 = node_static(polynomial(vbe1_low_v, vbe1_low_tc1, vbe1_low_tc2, offset),
            polynomial(vbe1_high_v, vbe1_high_tc1, vbe1_high_tc2, offset), supply_slow);
        vb = node_static(polynomial(vb_low_v, vb_low_tc1, vb_low_tc2, offset),
            polynomial(vb_high_v, vb_high_tc1, vb_high_tc2, offset), supply_slow);
        vbe2 = node_static(polynomial(vbe2_low_v, vbe2_low_tc1, vbe2_low_tc2, offset),
            polynomial(vbe2_high_v, vbe2_high_tc1, vbe2_high_tc2, offset), supply_slow);
        if (!valid) begin
            vbe1 = not_a_number();
            vb = not_a_number();
            vbe2 = not_a_number();
        end else begin
            vbe1 = envelope * vbe1;
            vb = envelope * vb;
            vbe2 = envelope * vbe2;
        end

        // Scale VREF by the trim code
        if ($isunknown(trim)) begin
            if (!warned_trim)
                $display("Warning: trema_analog: at %0t trim = %b is unknown; vref is invalid (NaN)", $time, trim);
            warned_trim = 1;
            vref = not_a_number();
        end else begin
            warned_trim = 0;
            scale = 1.0 + trim_step * ($itor(trim) - untrimmed_code);
            vref = valid ? envelope * scale * (vref_static(offset, supply_slow)
                + supply_hf_gain * (vdd - supply_slow) + supply_peak_gain * supply_rate / omega) : not_a_number();
        end

        // Follow the selected node at the pad, at the buffer's slew and settling
        selected = not_a_number();
        if (test_en === 1'b0) begin
            warned_test = 0;
            pad_z = 1'b1;
            pad = 0.0;
        end else if ($isunknown(test_en) || $isunknown(sel)) begin
            if (!warned_test)
                $display("Warning: trema_analog: at %0t test_en = %b, sel = %b; pad is invalid (NaN)",
                    $time, test_en, sel);
            warned_test = 1;
            pad_z = $isunknown(test_en) ? 1'bx : 1'b0;
            pad = not_a_number();
        end else begin
            warned_test = 0;
            pad_z = 1'b0;
            case (sel)
                2'd0: selected = vref;
                2'd1: selected = vbe1;
                2'd2: selected = vb;
                default: selected = vbe2;
            endcase
            if (!is_number(pad)) pad = 0.0;
            pad = pad + limited((selected - pad) * (1.0 - $exp(-step_s / buffer_tau_s)),
                buffer_slew_v_per_s * step_s);
        end
    end

    // Release and take the pad at once when test_en changes; the buffer's enable needs no settling
    always @(test_en) begin
        if (test_en === 1'b0) begin
            pad_z = 1'b1;
            pad = 0.0;
        end else
            pad_z = $isunknown(test_en) ? 1'bx : 1'b0;
    end

    function automatic real limited(input real change, input real most);
        if (change > most) return most;
        if (change < -most) return -most;
        return change;
    endfunction

endmodule
