// Duty-cycle trim by successive approximation on dc_hi, MSB first from the mid code 16.
// A higher code delays the corrector's falling edge and lengthens the high time, so a trial bit is
// kept while dc_hi stays low. Each decision waits WAIT_CYCLES for the detector's average to settle.
module dcc_trim #(
    parameter int WAIT_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic       manual,
    input  logic [4:0] manual_trim,
    input  logic       dc_hi,
    output logic [4:0] trim,
    output logic       done
);

    localparam int TIMER_BITS = $clog2(WAIT_CYCLES + 1);

    logic                  busy;
    logic [2:0]            bit_index;
    logic [4:0]            code;
    logic [TIMER_BITS-1:0] timer;
    logic [4:0]            trial_bit;

    assign trial_bit = 5'd1 << bit_index;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim      <= 5'd16;
            done      <= 1'b0;
            busy      <= 1'b0;
            bit_index <= 3'd4;
            code      <= '0;
            timer     <= '0;
        end else if (manual) begin
            trim <= manual_trim;
            done <= run;
            busy <= 1'b0;
        end else if (!run) begin
            done <= 1'b0;
            busy <= 1'b0;
        end else if (!busy && !done) begin
            busy      <= 1'b1;
            bit_index <= 3'd4;
            code      <= '0;
            trim      <= 5'd16;
            timer     <= '0;
        end else if (busy) begin
            if (timer != TIMER_BITS'(WAIT_CYCLES - 1)) begin
                timer <= timer + 1'b1;
            end else begin
                timer <= '0;

                // keep the bit while the duty is still under 50 %
                if (!dc_hi)
                    code <= code | trial_bit;

                if (bit_index == 3'd0) begin
                    trim <= dc_hi ? code : code | trial_bit;
                    busy <= 1'b0;
                    done <= 1'b1;
                end else begin
                    bit_index <= bit_index - 3'd1;
                    trim      <= (dc_hi ? code : code | trial_bit) | (trial_bit >> 1);
                end
            end
        end
    end

endmodule
