// Band search. fb runs a free counter in its own domain, and a toggle handshake takes a snapshot of
// it at the start and the end of each window of COUNT_CYCLES reference cycles, so the hand-over is
// safe whether fb runs slower or several times faster than the reference. The seven bits are decided
// MSB first against a target of COUNT_CYCLES counts, the two neighbours of the result are measured
// and the nearest count is kept, and a result of 0 or 127 is measured once more with vref at the
// window's far end.
module band_search #(
    parameter int COUNT_CYCLES  = 64,
    parameter int SETTLE_CYCLES = 50,
    parameter int ANSWER_CYCLES = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       run,
    input  logic       manual,
    input  logic [6:0] manual_band,
    output logic [6:0] band,
    output logic [1:0] vsel,
    output logic       done,
    output logic       unreachable
);

    localparam int          COUNT_BITS = 10;
    localparam int          LONGEST    = (COUNT_CYCLES + ANSWER_CYCLES > SETTLE_CYCLES)
                                         ? COUNT_CYCLES + ANSWER_CYCLES : SETTLE_CYCLES;
    localparam int          TIMER_BITS = $clog2(LONGEST + 1);
    localparam logic [9:0]  TARGET     = 10'(COUNT_CYCLES);
    localparam logic [1:0]  VSEL_MID   = 2'b01;
    localparam logic [1:0]  VSEL_LOW   = 2'b00;
    localparam logic [1:0]  VSEL_HIGH  = 2'b10;

    typedef enum logic [3:0] {
        IDLE, SEARCH, NEIGHBOUR_LOW, NEIGHBOUR_HIGH, DECIDE, END_SETTLE, END_MEASURE, FINISHED
    } step_t;

    // fb domain: free counter, snapshot on each request toggle
    logic                  request, request_fb, answer, answer_sync;
    logic [COUNT_BITS-1:0] fb_count, snapshot;

    sync #(.WIDTH(1)) request_sync (.clk(fb), .rst_n, .d(request), .q(request_fb));

    always_ff @(posedge fb or negedge rst_n) begin
        if (!rst_n) begin
            fb_count <= '0;
            snapshot <= '0;
            answer   <= 1'b0;
        end else begin
            fb_count <= fb_count + 1'b1;
            if (request_fb != answer) begin
                snapshot <= fb_count;
                answer   <= request_fb;
            end
        end
    end

    sync #(.WIDTH(1)) answer_sync_flops (.clk, .rst_n, .d(answer), .q(answer_sync));

    // Measurement window. snapshot is read only once the answer has come back through two flops,
    // and it cannot change until the next request, so it crosses without a synchroniser. A
    // measurement whose answer never comes (fb stopped) reads as zero counts.
    typedef enum logic [1:0] {QUIET, OPENING, COUNTING, CLOSING} window_t;

    step_t                 step;
    window_t               window;
    logic [TIMER_BITS-1:0] timer;
    logic [COUNT_BITS-1:0] start_count, measured;
    logic                  measuring, measure_done, answered;
    logic [2:0]            bit_index;
    logic [6:0]            result, chosen;
    logic [COUNT_BITS-1:0] result_count, chosen_error;
    logic                  result_known;

    assign answered  = answer_sync == request;
    assign measuring = step == SEARCH || step == NEIGHBOUR_LOW || step == NEIGHBOUR_HIGH
                       || step == END_MEASURE;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window       <= QUIET;
            request      <= 1'b0;
            start_count  <= '0;
            measured     <= '0;
            measure_done <= 1'b0;
        end else begin
            measure_done <= 1'b0;
            if (!run || !measuring || measure_done) begin
                window <= QUIET;
            end else begin
                case (window)
                    QUIET: if (timer == '0) begin
                        request <= ~request;
                        window  <= OPENING;
                    end

                    OPENING: if (answered) begin
                        start_count <= snapshot;
                        window      <= COUNTING;
                    end else if (timer == TIMER_BITS'(COUNT_CYCLES)) begin
                        measured     <= '0;
                        measure_done <= 1'b1;
                    end

                    COUNTING: if (timer == TIMER_BITS'(COUNT_CYCLES)) begin
                        request <= ~request;
                        window  <= CLOSING;
                    end

                    CLOSING: if (answered) begin
                        measured     <= snapshot - start_count;
                        measure_done <= 1'b1;
                    end else if (timer == TIMER_BITS'(COUNT_CYCLES + ANSWER_CYCLES)) begin
                        measured     <= '0;
                        measure_done <= 1'b1;
                    end

                    default: window <= QUIET;
                endcase
            end
        end
    end

    function automatic logic [COUNT_BITS-1:0] distance(input logic [COUNT_BITS-1:0] count);
        return (count > TARGET) ? count - TARGET : TARGET - count;
    endfunction

    // steps
    logic [6:0] trial_bit, kept;
    logic       too_fast;

    assign trial_bit = 7'd1 << bit_index;
    assign too_fast  = measured > TARGET;
    assign kept      = too_fast ? band & ~trial_bit : band;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step         <= IDLE;
            band         <= '0;
            vsel         <= VSEL_MID;
            done         <= 1'b0;
            unreachable  <= 1'b0;
            timer        <= '0;
            bit_index    <= '0;
            result       <= '0;
            result_count <= '0;
            result_known <= 1'b0;
            chosen       <= '0;
            chosen_error <= '0;
        end else if (!run) begin
            step <= IDLE;
            vsel <= VSEL_MID;
            done <= 1'b0;
        end else begin
            timer <= timer + 1'b1;

            case (step)
                IDLE: begin
                    unreachable <= 1'b0;
                    timer       <= '0;
                    if (!done) begin
                        if (manual) begin
                            band <= manual_band;
                            step <= FINISHED;
                        end else begin
                            band         <= 7'b1000000;
                            bit_index    <= 3'd6;
                            result_known <= 1'b0;
                            step         <= SEARCH;
                        end
                    end
                end

                // binary search, a bit is kept unless fb runs fast
                SEARCH: if (measure_done) begin
                    timer <= '0;
                    if (!too_fast) begin
                        result_count <= measured;
                        result_known <= 1'b1;
                    end
                    if (bit_index == 3'd0) begin
                        result <= kept;
                        step   <= NEIGHBOUR_LOW;
                        band   <= (kept == 7'd0) ? 7'd0 : kept - 7'd1;
                        chosen <= kept;
                        chosen_error <= !too_fast ? distance(measured)
                                      : result_known ? distance(result_count) : '1;
                    end else begin
                        bit_index <= bit_index - 3'd1;
                        band      <= kept | (trial_bit >> 1);
                    end
                end

                // neighbours, the nearest count wins and a tie keeps the result
                NEIGHBOUR_LOW: if (measure_done) begin
                    timer <= '0;
                    if (distance(measured) < chosen_error) begin
                        chosen       <= band;
                        chosen_error <= distance(measured);
                    end
                    if (result == 7'd127) begin
                        step <= DECIDE;
                    end else begin
                        step <= NEIGHBOUR_HIGH;
                        band <= result + 7'd1;
                    end
                end

                NEIGHBOUR_HIGH: if (measure_done) begin
                    timer <= '0;
                    if (distance(measured) < chosen_error) begin
                        chosen       <= band;
                        chosen_error <= distance(measured);
                    end
                    step <= DECIDE;
                end

                DECIDE: begin
                    timer <= '0;
                    band  <= chosen;
                    if (chosen == 7'd0) begin
                        vsel <= VSEL_LOW;
                        step <= END_SETTLE;
                    end else if (chosen == 7'd127) begin
                        vsel <= VSEL_HIGH;
                        step <= END_SETTLE;
                    end else begin
                        step <= FINISHED;
                    end
                end

                // end band with vref at the window's far end
                END_SETTLE: if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                    timer <= '0;
                    step  <= END_MEASURE;
                end

                END_MEASURE: if (measure_done) begin
                    unreachable <= (band == 7'd0) ? measured > TARGET : measured < TARGET;
                    vsel        <= VSEL_MID;
                    step        <= FINISHED;
                end

                FINISHED: begin
                    done <= 1'b1;
                    step <= IDLE;
                end

                default: step <= IDLE;
            endcase
        end
    end

endmodule
