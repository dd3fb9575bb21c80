// Start-up sequencer and offset trims. After the bias wait it raises cal, lets the filter settle at
// vref, then trims both amplifiers by successive approximation on their trip outputs while the band
// search runs, and closes the loop. A mode change is only taken once arm has been low for a cycle,
// so cal, pfd_en, band, m and vsel never move under an armed compensator. tp and tn are registers
// that load their target only while arm is low, and offset_hold keeps arm low until they have and
// for as long as manual offset trims are selected.
module seq #(
    parameter int BIAS_CYCLES     = 64,
    parameter int SETTLE_CYCLES   = 50,
    parameter int OFFSET_WAIT     = 8,
    parameter int THRESHOLD_CODES = 5
) (
    input  logic       clk,
    input  logic       rst_n,

    // registers
    input  logic       enable,
    input  logic       manual_offset,
    input  logic [5:0] offp_manual,
    input  logic [5:0] offn_manual,
    input  logic [4:0] ndiv,
    input  logic       change_request,

    // synchronised inputs
    input  logic       trip_p,
    input  logic       trip_n,

    // band search and lock
    input  logic       search_done,
    input  logic       search_unreachable,
    input  logic [6:0] band,
    input  logic       locked,
    input  logic       timeout,
    input  logic       arm,

    output logic       en,
    output logic       cal,
    output logic       pfd_en,
    output logic [4:0] m,
    output logic [5:0] tp,
    output logic [5:0] tn,
    output logic       offset_hold,
    output logic       search_run,
    output logic       closed,
    output logic       trim_run,
    output logic       change_pending,
    output logic       unreachable,
    output logic [1:0] state_code
);

    typedef enum logic [2:0] {OFF, BIAS, SETTLE, CALIBRATE, LOOP, FAULT} state_t;

    localparam int TIMER_BITS = $clog2(((BIAS_CYCLES > SETTLE_CYCLES) ? BIAS_CYCLES : SETTLE_CYCLES) + 1);
    localparam int WAIT_BITS  = $clog2(OFFSET_WAIT + 1);

    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic                  ever_locked;

    // offset trim state
    logic                 offset_busy, offset_done;
    logic [2:0]           offset_bit;
    logic [WAIT_BITS-1:0] offset_timer;
    logic [5:0]           code_p, code_n, trial_bit;
    logic [5:0]           trial_p, trial_n, auto_p, auto_n, target_p, target_n;
    logic                 auto_valid;

    assign trial_bit = 6'd1 << offset_bit;

    // code in use is the trip code plus one plus the threshold, held at full scale
    function automatic logic [5:0] threshold_code(input logic [5:0] trip_code);
        logic [6:0] sum;
        sum = {1'b0, trip_code} + 7'(1 + THRESHOLD_CODES);
        return sum[6] ? 6'd63 : sum[5:0];
    endfunction

    // trim targets, taken only while arm is low
    always_comb begin
        if (manual_offset) begin
            target_p = offp_manual;
            target_n = offn_manual;
        end else if (offset_busy) begin
            target_p = trial_p;
            target_n = trial_n;
        end else begin
            target_p = auto_p;
            target_n = auto_n;
        end
    end

    // A manual code can leave a threshold of about 1 mV, and automatic codes that were never
    // trimmed can be worse, so arm stays low for as long as either is selected.
    assign offset_hold = manual_offset || !auto_valid || tp != target_p || tn != target_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tp <= '0;
            tn <= '0;
        end else if (!arm) begin
            tp <= target_p;
            tn <= target_n;
        end
    end

    assign search_run = state == CALIBRATE;
    assign closed     = state == LOOP;
    assign trim_run   = state == LOOP && ever_locked;

    always_comb begin
        case (state)
            OFF, BIAS:         state_code = 2'd0;
            SETTLE, CALIBRATE: state_code = 2'd1;
            LOOP:              state_code = 2'd2;
            default:           state_code = 2'd3;
        endcase
    end

    // sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state          <= OFF;
            timer          <= '0;
            en             <= 1'b0;
            cal            <= 1'b0;
            pfd_en         <= 1'b0;
            m              <= 5'd16;
            change_pending <= 1'b0;
            unreachable    <= 1'b0;
            ever_locked    <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            if (change_request)
                change_pending <= 1'b1;

            // mode changes wait for arm to fall
            if (change_pending && !arm) begin
                change_pending <= change_request;
                if (enable)
                    state <= BIAS;
                else
                    state <= OFF;
                timer          <= '0;
                en             <= enable;
                cal            <= 1'b0;
                pfd_en         <= 1'b0;
                m              <= ndiv;
                unreachable    <= 1'b0;
                ever_locked    <= 1'b0;
            end else begin
                case (state)
                    OFF: begin
                        timer <= '0;
                        if (enable) begin
                            state <= BIAS;
                            en    <= 1'b1;
                            m     <= ndiv;
                        end
                    end

                    BIAS: if (timer == TIMER_BITS'(BIAS_CYCLES - 1)) begin
                        state <= SETTLE;
                        timer <= '0;
                        cal   <= 1'b1;
                    end

                    // the trims need vctrl and vc1 settled at vref
                    SETTLE: if (timer == TIMER_BITS'(SETTLE_CYCLES - 1)) begin
                        state <= CALIBRATE;
                        timer <= '0;
                    end

                    CALIBRATE: begin
                        timer <= '0;
                        if (search_done && search_unreachable) begin
                            state       <= FAULT;
                            unreachable <= 1'b1;
                        end else if (search_done && offset_done) begin
                            state  <= LOOP;
                            cal    <= 1'b0;
                            pfd_en <= 1'b1;
                        end
                    end

                    // an end band that cannot lock is as unreachable as one that fails its check
                    LOOP: begin
                        timer <= '0;
                        if (locked)
                            ever_locked <= 1'b1;
                        if (timeout) begin
                            pfd_en      <= 1'b0;
                            ever_locked <= 1'b0;
                            if (band == 7'd0 || band == 7'd127) begin
                                state       <= FAULT;
                                cal         <= 1'b1;
                                unreachable <= 1'b1;
                            end else begin
                                state <= SETTLE;
                                cal   <= 1'b1;
                            end
                        end
                    end

                    FAULT: begin
                        timer  <= '0;
                        cal    <= 1'b1;
                        pfd_en <= 1'b0;
                    end

                    default: state <= OFF;
                endcase
            end
        end
    end

    // offset trims, alongside the band search
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            offset_busy  <= 1'b0;
            offset_done  <= 1'b0;
            offset_bit   <= 3'd5;
            offset_timer <= '0;
            code_p       <= '0;
            code_n       <= '0;
            trial_p      <= '0;
            trial_n      <= '0;
            auto_p       <= '0;
            auto_n       <= '0;
            auto_valid   <= 1'b0;
        end else if (state != CALIBRATE) begin
            offset_busy <= 1'b0;
            offset_done <= 1'b0;
        end else if (manual_offset) begin
            // an interrupted trim keeps the last complete result
            offset_busy <= 1'b0;
            offset_done <= 1'b1;
        end else if (!offset_busy && !offset_done) begin
            offset_busy  <= 1'b1;
            offset_bit   <= 3'd5;
            offset_timer <= '0;
            code_p       <= '0;
            code_n       <= '0;
            trial_p      <= 6'd32;
            trial_n      <= 6'd32;
        end else if (offset_busy) begin
            if (offset_timer != WAIT_BITS'(OFFSET_WAIT - 1)) begin
                offset_timer <= offset_timer + 1'b1;
            end else begin
                offset_timer <= '0;

                // a trial bit stays while its amplifier trips
                if (trip_p)
                    code_p <= trial_p;
                if (trip_n)
                    code_n <= trial_n;

                if (offset_bit == 3'd0) begin
                    auto_p      <= threshold_code(trip_p ? trial_p : code_p);
                    auto_n      <= threshold_code(trip_n ? trial_n : code_n);
                    auto_valid  <= 1'b1;
                    offset_busy <= 1'b0;
                    offset_done <= 1'b1;
                end else begin
                    offset_bit <= offset_bit - 3'd1;
                    trial_p    <= (trip_p ? trial_p : code_p) | (trial_bit >> 1);
                    trial_n    <= (trip_n ? trial_n : code_n) | (trial_bit >> 1);
                end
            end
        end
    end

endmodule
