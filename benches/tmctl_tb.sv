// Test-mode controller bench around the model

`timescale 1ns / 1ps

module tmctl_tb;

    localparam logic [15:0] KEY = 16'h35CB;
    localparam real PERIOD = 20.0;
    localparam int HOLD_CLOCKS = 10000;
    localparam int SEQUENCES = 10000;
    localparam int PRINT_LIMIT = 20;
    localparam real PAD_TOLERANCE = 1e-6;
    localparam real NODE_SPACING = 1e-3;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic key = 1'b0;
    logic step = 1'b0;
    logic test_en;
    logic [1:0] sel;

    real supply = 1.2;
    real temperature = 27.0;
    real vref;
    real pad;
    logic pad_z;

    tmctl #(.KEY(KEY)) control (
        .clk(clk),
        .rst_n(rst_n),
        .key(key),
        .step(step),
        .test_en(test_en),
        .sel(sel)
    );

    trema_analog dut (
        .vdd(supply),
        .temp(temperature),
        .trim(4'b1000),
        .test_en(test_en),
        .sel(sel),
        .vref(vref),
        .pad(pad),
        .pad_z(pad_z)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Reset with a falling edge after time 0, so that a zero-delay run resets the controller before
    // the first clock (doc/model.rst)
    initial #1 rst_n = 1'b0;

    // Reference model
    // The key is found when the 16 samples up to the previous clock, all taken after reset, equal it.
    // A step acts on the third rising clock after it rises, behind two synchroniser stages.
    bit samples[$];
    int taken;
    logic [2:0] step_seen;
    logic model_test_en;
    logic [1:0] model_sel;

    function automatic bit window_holds_key();
        if (taken < 16) begin
            return 1'b0;
        end
        for (int index = 0; index < 16; index++) begin
            if (samples[samples.size() - 16 + index] != KEY[15 - index]) begin
                return 1'b0;
            end
        end
        return 1'b1;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            samples.delete();
            taken = 0;
            step_seen = 3'b000;
            model_test_en = 1'b0;
            model_sel = 2'd0;
        end else begin
            if (model_test_en && step_seen[1] && !step_seen[2]) begin
                model_sel = model_sel + 2'd1;
            end
            if (!model_test_en && window_holds_key()) begin
                model_test_en = 1'b1;
            end
            samples.push_back(key);
            if (samples.size() > 16) begin
                void'(samples.pop_front());
            end
            taken++;
            step_seen = {step_seen[1:0], step};
        end
    end

    // Failure accounting
    string check_name = "start";
    int check_cases;
    int check_failures;
    int failures;
    int checks;

    task automatic fail(input string message);
        failures++;
        check_failures++;
        if (check_failures <= PRINT_LIMIT) begin
            $display("FAIL %s at %0.0f ns: %s", check_name, $realtime, message);
        end
    endtask

    task automatic begin_check(input string name);
        check_name = name;
        check_cases = 0;
        check_failures = 0;
    endtask

    task automatic end_check();
        checks++;
        $display("check %s: %0d cases, %0d failures", check_name, check_cases, check_failures);
    endtask

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real node(input logic [1:0] index);
        case (index)
            2'd0: return dut.vref;
            2'd1: return dut.vbe1;
            2'd2: return dut.vb;
            default: return dut.vbe2;
        endcase
    endfunction

    // Compare with the reference model every clock
    // Outputs and the model's selection settle after the rising edge, so they are read on the falling
    // one. The pad itself slews toward the selected node over microseconds, so the selection is read.
    int clocks_in_test_mode;

    always @(negedge clk) begin
        if (test_en !== model_test_en || sel !== model_sel) begin
            fail($sformatf("test_en %b sel %b, reference %b %0d", test_en, sel, model_test_en,
                           model_sel));
        end
        if (test_en === 1'b1) begin
            clocks_in_test_mode++;
            if (pad_z !== 1'b0) begin
                fail($sformatf("pad_z %b in test mode", pad_z));
            end else if (magnitude(dut.selected - node(sel)) > PAD_TOLERANCE) begin
                fail($sformatf("buffer follows %.7f V against %.7f V of input %0d", dut.selected,
                               node(sel), sel));
            end
        end else if (pad_z !== 1'b1) begin
            fail($sformatf("pad_z %b outside test mode", pad_z));
        end
    end

    // Seeded draws
    // Icarus crashes when $random updates an automatic seed, so the seed is static.
    int seed = 1;

    function int draw();
        return $random(seed);
    endfunction

    // Stimulus
    // Every task starts and ends just after a falling clock edge, where inputs change.
    task automatic send_bit(input logic value);
        key <= value;
        @(negedge clk);
    endtask

    task automatic send_bits(input logic [15:0] pattern, input int count);
        for (int index = count - 1; index >= 0; index--) begin
            send_bit(pattern[index]);
        end
    endtask

    task automatic send_key(input logic [15:0] pattern);
        send_bits(pattern, 16);
    endtask

    task automatic idle(input logic level, input int clocks);
        repeat (clocks) send_bit(level);
    endtask

    task automatic random_traffic(input int clocks);
        repeat (clocks) send_bit(draw() & 1);
    endtask

    // Hold reset for some clocks, then release it with the first sample driven
    task automatic reset_controller(input int clocks);
        rst_n <= 1'b0;
        repeat (clocks) @(negedge clk);
        rst_n <= 1'b1;
    endtask

    task automatic pulse_step(input int high_clocks, input int low_clocks);
        step <= 1'b1;
        repeat (high_clocks) @(negedge clk);
        step <= 1'b0;
        repeat (low_clocks) @(negedge clk);
    endtask

    task automatic enter_test_mode();
        reset_controller(2);
        idle(1'b1, 18);
        send_key(KEY);
        idle(1'b0, 2);
        expect_test_mode(1'b1, "after the key");
    endtask

    task automatic expect_test_mode(input logic expected, input string when);
        if (test_en !== expected) begin
            fail($sformatf("test_en %b %s, expected %b", test_en, when, expected));
        end
        if (model_test_en !== expected) begin
            fail($sformatf("reference test_en %b %s, expected %b", model_test_en, when, expected));
        end
    endtask

    // Expect outputs cleared at once by an asynchronous reset
    task automatic expect_cleared(input string when);
        if (test_en !== 1'b0 || sel !== 2'd0 || pad_z !== 1'b1) begin
            fail($sformatf("test_en %b sel %b pad_z %b %s", test_en, sel, pad_z, when));
        end
    endtask

    // Entry after idle runs at both levels
    // A key that begins with zeros after an idle run of zeros is found only by a full window compare.
    // Odd and even run lengths leave a bit-counting matcher at different partial matches.
    task automatic check_entry();
        int lengths[10] = '{0, 1, 2, 3, 4, 5, 16, 17, 30, 33};
        begin_check("entry");
        for (int level = 0; level < 2; level++) begin
            foreach (lengths[index]) begin
                check_cases++;
                reset_controller(2);
                idle(level[0], lengths[index]);
                send_key(KEY);
                expect_test_mode(1'b0, $sformatf("as the key's last bit is taken, idle %0d x %0d",
                                                 level, lengths[index]));
                send_bit(level[0]);
                expect_test_mode(1'b1, $sformatf("one clock after the key, idle %0d x %0d", level,
                                                 lengths[index]));
                idle(level[0], 3);
            end
        end
        end_check();
    endtask

    // One wrong bit at each key position
    task automatic check_wrong_bit();
        begin_check("wrong_bit");
        for (int position = 0; position < 16; position++) begin
            for (int level = 0; level < 2; level++) begin
                check_cases++;
                reset_controller(2);
                idle(level[0], 20);
                send_key(KEY ^ (16'h8000 >> position));
                idle(level[0], 20);
                expect_test_mode(1'b0, $sformatf("with bit %0d wrong, idle %0d", position, level));
            end
        end
        end_check();
    endtask

    // Key not compared within 16 clocks of reset
    // The window clears to zeros and the key begins with two, so its last 14 or 15 bits sent
    // straight after reset fill a window equal to the key before the hold-off ends.
    task automatic check_holdoff();
        begin_check("holdoff");
        for (int missing = 1; missing < 16; missing++) begin
            for (int level = 0; level < 2; level++) begin
                check_cases++;
                reset_controller(2);
                send_bits(KEY, 16 - missing);
                idle(level[0], 20);
                expect_test_mode(1'b0, $sformatf("after the key's last %0d bits, idle %0d",
                                                 16 - missing, level));
            end
        end

        // Earliest entry, with the key as the first 16 samples
        check_cases++;
        reset_controller(3);
        send_key(KEY);
        expect_test_mode(1'b0, "with the key as samples 1 to 16");
        send_bit(1'b1);
        expect_test_mode(1'b1, "at the 17th clock after reset");
        end_check();
    endtask

    // Key ignored in test mode
    task automatic check_ignore_key();
        logic [1:0] held;
        begin_check("ignore_key");
        check_cases++;
        enter_test_mode();
        held = sel;
        send_key(KEY);
        idle(1'b0, 4);
        send_key(~KEY);
        send_key(KEY);
        expect_test_mode(1'b1, "after a second key");

        check_cases++;
        random_traffic(2000);
        expect_test_mode(1'b1, "after random key traffic");
        if (sel !== held) begin
            fail($sformatf("sel moved from %0d to %0d with key traffic alone", held, sel));
        end
        end_check();
    endtask

    // Test mode held with key traffic and steps
    task automatic check_hold();
        int start;
        begin_check("hold");
        check_cases++;
        enter_test_mode();
        start = clocks_in_test_mode;
        for (int clock = 0; clock < HOLD_CLOCKS; clock++) begin
            key <= draw() & 1;
            step <= (clock % 37) < 5;
            @(negedge clk);
        end
        step <= 1'b0;
        expect_test_mode(1'b1, "at the end of the hold");
        if (clocks_in_test_mode - start < HOLD_CLOCKS) begin
            fail($sformatf("test mode held %0d clocks of %0d", clocks_in_test_mode - start,
                           HOLD_CLOCKS));
        end
        end_check();
    endtask

    // Step through the mux inputs and read the pad
    task automatic check_steps();
        begin_check("steps");

        // Ignore steps outside test mode
        check_cases++;
        reset_controller(2);
        repeat (3) pulse_step(3, 3);
        if (sel !== 2'd0 || pad_z !== 1'b1) begin
            fail($sformatf("sel %0d pad_z %b after steps outside test mode", sel, pad_z));
        end

        // Inputs must differ, or a wrong selection would pass
        if (magnitude(dut.vref - dut.vbe1) < NODE_SPACING
                || magnitude(dut.vref - dut.vbe2) < NODE_SPACING
                || magnitude(dut.vbe1 - dut.vbe2) < NODE_SPACING) begin
            fail($sformatf("model nodes too close to tell apart: vref %.6f vbe1 %.6f vbe2 %.6f",
                           dut.vref, dut.vbe1, dut.vbe2));
        end
        if (magnitude(dut.vb - dut.vbe1) <= PAD_TOLERANCE) begin
            $display("note steps: vb and vbe1 are within %.0e V in the model", PAD_TOLERANCE);
        end

        enter_test_mode();
        for (int count = 0; count < 9; count++) begin
            check_cases++;
            if (sel !== count % 4) begin
                fail($sformatf("sel %0d after %0d steps", sel, count));
            end
            if (pad_z !== 1'b0 || magnitude(dut.selected - node(count % 4)) > PAD_TOLERANCE) begin
                fail($sformatf("buffer follows %.7f V, pad_z %b, against %.7f V of input %0d",
                               dut.selected, pad_z, node(count % 4), count % 4));
            end
            pulse_step(1 + count % 3, 2 + count % 4);
        end
        end_check();
    endtask

    // Only rst_n leaves test mode
    task automatic check_leave();
        begin_check("leave");

        // Steps and key traffic
        check_cases++;
        enter_test_mode();
        repeat (50) pulse_step(2, 2);
        random_traffic(500);
        idle(1'b0, 40);
        idle(1'b1, 40);
        expect_test_mode(1'b1, "after steps and key traffic");

        // Reset in test mode, between clock edges
        check_cases++;
        #3 rst_n = 1'b0;
        #1 expect_cleared("1 ns after rst_n fell in test mode");
        @(negedge clk);
        reset_controller(2);
        idle(1'b0, 40);
        expect_test_mode(1'b0, "after reset in test mode");

        // Reset in the middle of an entry
        for (int sent = 1; sent < 16; sent += 3) begin
            check_cases++;
            reset_controller(2);
            idle(1'b1, 20);
            send_bits(KEY >> (16 - sent), sent);
            #4 rst_n = 1'b0;
            #1 expect_cleared($sformatf("after rst_n fell with %0d key bits sent", sent));
            @(negedge clk);
            reset_controller(1);
            send_bits(KEY, 16 - sent);
            idle(1'b1, 20);
            expect_test_mode(1'b0, $sformatf("after reset with %0d key bits sent", sent));
        end

        // Reset during a step, with step still high at release
        check_cases++;
        enter_test_mode();
        pulse_step(2, 3);
        pulse_step(2, 3);
        step <= 1'b1;
        @(negedge clk);
        #2 rst_n = 1'b0;
        #1 expect_cleared("after rst_n fell during a step");
        @(negedge clk);
        rst_n <= 1'b0;
        repeat (3) @(negedge clk);
        rst_n <= 1'b1;
        idle(1'b1, 18);
        send_key(KEY);
        idle(1'b0, 6);
        expect_test_mode(1'b1, "after the key that follows a reset during a step");
        if (sel !== 2'd0) begin
            fail($sformatf("sel %0d with step held high through reset and entry", sel));
        end
        step <= 1'b0;
        idle(1'b0, 4);
        pulse_step(2, 4);
        if (sel !== 2'd1) begin
            fail($sformatf("sel %0d after the first step that follows the reset", sel));
        end

        // Step and key toggling while in reset
        check_cases++;
        rst_n <= 1'b0;
        for (int clock = 0; clock < 20; clock++) begin
            key <= KEY[15 - clock % 16];
            step <= clock[0];
            @(negedge clk);
            expect_cleared($sformatf("in reset, clock %0d", clock));
        end
        step <= 1'b0;
        rst_n <= 1'b1;
        idle(1'b1, 30);
        expect_test_mode(1'b0, "after step and key toggled in reset");
        end_check();
    endtask

    // Random sequences against the reference model
    task automatic check_random();
        int entered = 0;
        int length;
        int offset;
        int kind;
        logic [15:0] pattern;
        begin_check("random");
        for (int sequence_index = 0; sequence_index < SEQUENCES; sequence_index++) begin
            check_cases++;
            reset_controller(1 + (draw() & 1));
            length = 16 + (draw() & 31);
            kind = $unsigned(draw()) % 5;
            offset = $unsigned(draw()) % 24;
            pattern = KEY ^ (16'h8000 >> ($unsigned(draw()) % 16));
            case (kind)
                // Random bits
                0: random_traffic(length);
                // The key behind a random prefix
                1: begin
                    random_traffic(offset);
                    send_key(KEY);
                    random_traffic(length - 16);
                end
                // The key with one wrong bit
                2: begin
                    random_traffic(offset);
                    send_key(pattern);
                    random_traffic(length - 16);
                end
                // The key's tail straight after reset
                3: begin
                    send_bits(KEY, 16 - offset % 4);
                    random_traffic(length - 16);
                end
                // Runs of random level and length
                default: begin
                    for (int run = 0; run < length / 3; run++) begin
                        idle(draw() & 1, 1 + ($unsigned(draw()) % 4));
                    end
                end
            endcase
            idle(1'b0, 1);
            if (test_en !== model_test_en) begin
                fail($sformatf("sequence %0d of kind %0d: test_en %b, reference %b", sequence_index,
                               kind, test_en, model_test_en));
            end
            if (model_test_en === 1'b1) begin
                entered++;
            end
        end
        $display("note random: %0d of %0d sequences held the key", entered, SEQUENCES);
        end_check();
    endtask

    initial begin
        @(negedge clk);
        check_entry();
        check_wrong_bit();
        check_holdoff();
        check_leave();
        check_ignore_key();
        check_hold();
        check_steps();
        check_random();
        $display("done: %0d checks, %0d failures", checks, failures);
        $finish(0);
    end

endmodule
