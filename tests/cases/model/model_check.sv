// Model check for tests/test_model.tcl

`timescale 1ns / 1ps

module model_check;

    real vdd, temp, vref, pad;
    logic [3:0] trim;
    logic test_en;
    logic [1:0] sel;
    logic pad_z;

    trema_analog dut (.*);

    // Print what the test compares
    task automatic show(input string label);
        $display("%s vref %.9e pad %.9e pad_z %0d vbe1 %.9e vb %.9e vbe2 %.9e",
            label, vref, pad, pad_z, dut.vbe1, dut.vb, dut.vbe2);
    endtask

    initial begin
        vdd = 0.0;
        temp = 27.0;
        trim = 4'b1000;
        test_en = 0;
        sel = 0;

        // Ramp the supply over 10 us, then wait for the start-up
        for (int index = 0; index <= 100; index++) begin
            vdd = 1.2 * index / 100.0;
            #100;
        end
        show("before");
        #100000;
        show("typical");

        temp = 105.0;
        #10;
        show("hot");
        temp = 27.0;
        trim = 4'b0000;
        #10;
        show("code0");
        trim = 4'b1000;
        vdd = 1.32;
        #100000;
        show("high");
        vdd = 1.2;
        #100000;

        // Ramp the supply by 1200 V/s between the model's steps
        #5;
        for (int index = 1; index <= 5000; index++) begin
            vdd = 1.2 + 0.12 * index / 10000.0;
            #10;
        end
        show("ramp");
        vdd = 1.2;
        #100000;

        for (int input_index = 0; input_index < 4; input_index++) begin
            test_en = 1;
            sel = input_index;
            #10;
            show($sformatf("sel%0d", input_index));
        end
        $finish;
    end

endmodule
