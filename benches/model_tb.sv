// TREMA model bench in Icarus

`timescale 1ns / 1ps

// Open the stimulus file that benches/model.tcl writes
function automatic int open_stimulus();
    string path;
    int file;
    if (!$value$plusargs("stimulus=%s", path))
        $fatal(1, "model_tb: no +stimulus=FILE");
    file = $fopen(path, "r");
    if (file == 0)
        $fatal(1, "model_tb: cannot open %s", path);
    return file;
endfunction

// Settled operating points, then a temperature sweep at one supply
module model_points (output bit done);

    real vdd, temp, vref, pad;
    logic pad_z;
    real point_temps [$];
    real point_supplies [$];
    real cold, hot, temp_step, drift_supply;

    trema_analog dut (
        .vdd(vdd), .temp(temp), .trim(4'b1000), .test_en(1'b0), .sel(2'd0),
        .vref(vref), .pad(pad), .pad_z(pad_z));

    initial begin
        string line, kind;
        int file, steps;
        real a, b, c, d, settle_ns;

        done = 0;
        drift_supply = 0.0;
        file = open_stimulus();
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s %f %f %f %f", kind, a, b, c, d) < 1) continue;
            if (kind == "point") begin
                point_temps.push_back(a);
                point_supplies.push_back(b);
            end else if (kind == "drift") begin
                cold = a;
                hot = b;
                temp_step = c;
                drift_supply = d;
            end
        end
        $fclose(file);
        if (point_temps.size() == 0 || drift_supply <= 0.0 || temp_step <= 0.0 || hot <= cold)
            $fatal(1, "model_tb: the stimulus gives no points or no drift sweep");

        // Wait ten decay times of the supply's resonant pair at each point
        settle_ns = 10.0e9 * 2.0 * dut.supply_q / (2.0 * 3.141592653589793 * dut.supply_resonance_hz) + 1000.0;

        // Start up, then visit each point
        temp = point_temps[0];
        vdd = point_supplies[0];
        #200000;
        foreach (point_temps[index]) begin
            temp = point_temps[index];
            vdd = point_supplies[index];
            #(settle_ns);
            $display("point %.4f %.4f %.9e", temp, vdd, vref);
        end

        // Sweep temperature at the drift supply
        vdd = drift_supply;
        temp = cold;
        #(settle_ns);
        steps = $rtoi((hot - cold) / temp_step + 0.5);
        for (int index = 0; index <= steps; index++) begin
            temp = cold + index * temp_step;
            #20;
            $display("drift %.4f %.9e", temp, vref);
        end
        done = 1;
    end

endmodule

// One supply waveform into its own copy of the model
module model_wave #(parameter string name = "startup") (output bit done);

    real vdd, temp, vref, pad;
    logic pad_z;
    real times [$];
    real supplies [$];
    real interval_ns;

    trema_analog dut (
        .vdd(vdd), .temp(temp), .trim(4'b1000), .test_en(1'b0), .sel(2'd0),
        .vref(vref), .pad(pad), .pad_z(pad_z));

    initial begin
        string line, kind, label;
        int file, segment, steps, every;
        real a, b, now;

        done = 0;
        vdd = 0.0;
        temp = 27.0;
        interval_ns = 0.0;
        file = open_stimulus();
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s %s %f %f", kind, label, a, b) != 4 || label != name) continue;
            if (kind == "wave") begin
                temp = a;
                interval_ns = b;
            end else if (kind == "at") begin
                times.push_back(a);
                supplies.push_back(b);
            end
        end
        $fclose(file);
        if (times.size() < 2 || interval_ns < 10.0)
            $fatal(1, "model_tb: the stimulus gives no wave %s", name);

        // Follow the piecewise-linear supply in 10 ns steps
        segment = 0;
        steps = $rtoi(times[times.size() - 1] / 10.0e-9 + 0.5);
        every = $rtoi(interval_ns / 10.0 + 0.5);
        for (int index = 0; index <= steps; index++) begin
            now = index * 10.0e-9;
            while (segment < times.size() - 2 && now > times[segment + 1]) segment++;
            vdd = supplies[segment] + (supplies[segment + 1] - supplies[segment])
                * (now - times[segment]) / (times[segment + 1] - times[segment]);
            if (now > times[times.size() - 1]) vdd = supplies[times.size() - 1];
            #5;
            if (index % every == 0)
                $display("wave %s %.6e %.6e %.9e", name, now, vdd, vref);
            #5;
        end
        done = 1;
    end

endmodule

module model_tb;

    bit points_done, startup_done, step_done, fall_done;

    model_points points (.done(points_done));
    model_wave #("startup") startup (.done(startup_done));
    model_wave #("step") step (.done(step_done));
    model_wave #("fall") fall (.done(fall_done));

    initial begin
        wait (points_done && startup_done && step_done && fall_done);
        $finish;
    end

endmodule
