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
        $display("%s vref %.9e pad %.9e pad_z %b vbe1 %.9e vb %.9e vbe2 %.9e",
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
        #20;
        show("hot");
        temp = 27.0;
        trim = 4'b0000;
        #20;
        show("code0");
        trim = 4'b1x00;
        #20;
        show("trim_unknown");
        trim = 4'bz000;
        #20;
        show("trim_floating");
        trim = 4'b1000;
        vdd = 1.32;
        #100000;
        show("high");
        vdd = 1.08;
        #100000;
        show("low");

        // Step the supply by 0.12 V and read at once and after the pole
        vdd = 1.2;
        #20;
        show("step");
        #100000;

        // Fall below the range
        vdd = 1.03;
        #100000;
        show("below");
        vdd = 0.85;
        #100;
        show("collapsed");
        vdd = 1.2;
        #100000;
        show("back");

        // Test mode
        test_en = 1;
        sel = 0;
        #1000;
        show("entry_1us");
        #50000;
        show("sel0");
        sel = 1;
        #20000;
        show("sel1");
        sel = 2;
        #20000;
        show("sel2");
        sel = 3;
        #20000;
        show("sel3");
        sel = 2'bx1;
        #20;
        show("sel_unknown");
        sel = 0;
        test_en = 1'bx;
        #20;
        show("test_unknown");
        test_en = 1;
        #20;
        test_en = 0;
        #1;
        show("test_off");
        $finish;
    end

endmodule
