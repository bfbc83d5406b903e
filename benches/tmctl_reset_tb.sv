// Test-mode controller reset test

`timescale 1ns / 1ps

module tmctl_reset_tb;

    localparam real PERIOD = 20.0;
    localparam int RESET_CLOCKS = 6;
    localparam int RUN_CLOCKS = 40;
    localparam int PRINT_LIMIT = 20;

    int unknowns;
    int wrongs;
    int checks;
    int seed = 7;

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // One controller a power-up case, each with its own inputs
    // Case idle_clock has a clock that stays unknown until reset is released.
    logic [4:0] rst_n;
    logic [4:0] key;
    logic [4:0] step;
    logic [4:0] clock;
    logic [4:0] test_en;
    logic [1:0] sel [5];

    string names [5] = '{"unknown_inputs", "toggling_inputs", "forced_state", "idle_clock",
                         "short_reset"};

    tmctl control0 (.clk(clock[0]), .rst_n(rst_n[0]), .key(key[0]), .step(step[0]),
                    .test_en(test_en[0]), .sel(sel[0]));
    tmctl control1 (.clk(clock[1]), .rst_n(rst_n[1]), .key(key[1]), .step(step[1]),
                    .test_en(test_en[1]), .sel(sel[1]));
    tmctl control2 (.clk(clock[2]), .rst_n(rst_n[2]), .key(key[2]), .step(step[2]),
                    .test_en(test_en[2]), .sel(sel[2]));
    tmctl control3 (.clk(clock[3]), .rst_n(rst_n[3]), .key(key[3]), .step(step[3]),
                    .test_en(test_en[3]), .sel(sel[3]));
    tmctl control4 (.clk(clock[4]), .rst_n(rst_n[4]), .key(key[4]), .step(step[4]),
                    .test_en(test_en[4]), .sel(sel[4]));

    logic clock_running = 1'b0;
    assign clock[0] = clk;
    assign clock[1] = clk;
    assign clock[2] = clk;
    assign clock[3] = clock_running ? clk : 1'bx;
    assign clock[4] = clk;

    // Count unknown outputs, and outputs other than 0 in reset
    int case_unknowns [5];
    int case_wrongs [5];
    int case_samples [5];

    task automatic sample(input int index, input string when);
        logic [2:0] outputs;
        outputs = {test_en[index], sel[index]};
        case_samples[index]++;
        for (int bit_index = 0; bit_index < 3; bit_index++) begin
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) begin
                unknowns++;
                case_unknowns[index]++;
                if (case_unknowns[index] <= PRINT_LIMIT) begin
                    $display("UNKNOWN %s at %0.0f ns: test_en %b sel %b %s", names[index],
                             $realtime, test_en[index], sel[index], when);
                end
                return;
            end
        end
        if (rst_n[index] === 1'b0 && outputs !== 3'b000) begin
            wrongs++;
            case_wrongs[index]++;
            if (case_wrongs[index] <= PRINT_LIMIT) begin
                $display("WRONG %s at %0.0f ns: test_en %b sel %b %s", names[index], $realtime,
                         test_en[index], sel[index], when);
            end
        end
    endtask

    task automatic sample_all(input string when);
        for (int index = 0; index < 5; index++) begin
            sample(index, when);
        end
    endtask

    // Drive a random known level
    function automatic logic coin();
        return $random(seed) & 1;
    endfunction

    initial begin
        rst_n = 5'bxxxxx;
        key = 5'bxxxxx;
        step = 5'bxxxxx;

        // Power-up state of flip-flops that hold a key, a full count and the last mux input
        #1;
        force control2.window = 16'h35CB;
        force control2.holdoff = 5'd16;
        force control2.test_en = 1'b1;
        force control2.sel = 2'd3;
        force control2.step_sync = 2'b11;
        force control2.step_last = 1'b0;
        #1;
        release control2.window;
        release control2.holdoff;
        release control2.test_en;
        release control2.sel;
        release control2.step_sync;
        release control2.step_last;
        if (test_en[2] !== 1'b1 || sel[2] !== 2'd3) begin
            $display("UNKNOWN forced_state at %0.0f ns: forced state not held (test_en %b sel %b)",
                     $realtime, test_en[2], sel[2]);
            unknowns++;
            case_unknowns[2]++;
        end

        // Assert reset between clock edges, inputs still unknown or toggling
        #11;
        rst_n = 5'b00000;
        key[4] = 1'b0;
        step[4] = 1'b0;
        #1 sample_all("1 ns after rst_n fell");
        fork
            begin
                repeat (RESET_CLOCKS * 4) begin
                    #(PERIOD / 4);
                    key[1] = coin();
                    step[1] = coin();
                    key[3] = coin();
                    step[3] = coin();
                    key[4] = ~key[4];
                    step[4] = coin();
                    key[2] = 1'bx;
                    step[2] = coin();
                end
            end
            begin
                @(negedge clk);
                rst_n[4] = 1'b1;
                repeat (RESET_CLOCKS) begin
                    sample_all("in reset");
                    @(negedge clk);
                end
            end
        join
        @(negedge clk);

        // Release reset with known inputs on a falling edge
        key = 5'b00000;
        step = 5'b00000;
        rst_n = 5'b11111;
        clock_running = 1'b1;
        for (int clock_index = 0; clock_index < RUN_CLOCKS; clock_index++) begin
            sample_all($sformatf("%0d clocks after release", clock_index));
            @(negedge clk);
            for (int index = 0; index < 5; index++) begin
                key[index] = coin();
                step[index] = clock_index % 8 < 3;
            end
        end
        sample_all($sformatf("%0d clocks after release", RUN_CLOCKS));

        for (int index = 0; index < 5; index++) begin
            checks++;
            $display("check %s: %0d samples, %0d unknown, %0d wrong", names[index],
                     case_samples[index], case_unknowns[index], case_wrongs[index]);
        end
        $display("done: %0d checks, %0d unknown, %0d wrong", checks, unknowns, wrongs);
        $finish(0);
    end

endmodule
