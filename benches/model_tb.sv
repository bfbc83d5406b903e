// TREMA model bench in Icarus

`timescale 1ns / 1ps

module model_tb;

    real supply, drift_supply, start_temp, cold, hot, temp_step;

    real vdd, temp, vref, pad;
    real drift_vdd, drift_temp, drift_vref, drift_pad;
    logic pad_z, drift_pad_z;

    trema_analog dut (
        .vdd(vdd), .temp(temp), .trim(4'b1000), .test_en(1'b0), .sel(2'd0),
        .vref(vref), .pad(pad), .pad_z(pad_z));

    trema_analog drift_dut (
        .vdd(drift_vdd), .temp(drift_temp), .trim(4'b1000), .test_en(1'b0), .sel(2'd0),
        .vref(drift_vref), .pad(drift_pad), .pad_z(drift_pad_z));

    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_tb: no +%s=VALUE", name);
        return value;
    endfunction

    initial begin
        int steps;

        supply = required("supply");
        drift_supply = required("drift_supply");
        start_temp = required("start_temp");
        cold = required("cold");
        hot = required("hot");
        temp_step = required("temp_step");
        if (temp_step <= 0.0 || hot <= cold)
            $fatal(1, "model_tb: the sweep needs cold < hot and a positive step");

        vdd = 0.0;
        temp = start_temp;
        drift_vdd = drift_supply;
        drift_temp = start_temp;

        // Ramp the supply over 10 us and record the start-up every 100 ns
        fork
            for (int index = 0; index <= 1000; index++) begin
                vdd = supply * index / 1000.0;
                #10;
            end
            for (int index = 0; index <= 800; index++) begin
                $display("startup %.4e %.9e %.9e", index * 100.0e-9, vref, vdd);
                #100;
            end
        join

        // Sweep temperature on both copies
        steps = $rtoi((hot - cold) / temp_step + 0.5);
        for (int index = 0; index <= steps; index++) begin
            temp = cold + index * temp_step;
            drift_temp = temp;
            #10;
            $display("sweep %.4f %.9e", temp, vref);
            $display("drift %.4f %.9e", drift_temp, drift_vref);
        end
        $finish;
    end

endmodule
