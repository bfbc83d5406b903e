// TREMA test-mode controller

module tmctl #(
    // Sent first bit first, so KEY[15] is the first bit on key
    parameter logic [15:0] KEY = 16'h35CB
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       key,
    input  logic       step,
    output logic       test_en,
    output logic [1:0] sel
);

    logic [15:0] window;
    logic [4:0]  holdoff;
    logic        armed;
    logic [1:0]  step_sync;
    logic        step_last;
    logic        step_rise;

    assign armed = holdoff[4];
    assign step_rise = step_sync[1] && !step_last;

    // Shift key in while out of test mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window <= '0;
        end else if (!test_en) begin
            window <= {window[14:0], key};
        end
    end

    // Count 16 clocks after reset
    // The window is cleared by reset, so until 16 samples have been taken the zeros left in it
    // could complete a key that begins with zeros.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holdoff <= '0;
        end else if (!armed) begin
            holdoff <= holdoff + 5'd1;
        end
    end

    // Enter test mode on a full window match
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_en <= 1'b0;
        end else if (!test_en && armed && window == KEY) begin
            test_en <= 1'b1;
        end
    end

    // Synchronise step and find its rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step_sync <= '0;
            step_last <= 1'b0;
        end else begin
            step_sync <= {step_sync[0], step};
            step_last <= step_sync[1];
        end
    end

    // Advance the mux input in test mode
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sel <= 2'd0;
        end else if (test_en && step_rise) begin
            sel <= sel + 2'd1;
        end
    end

endmodule
