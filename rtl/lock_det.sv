// Lock, loss of lock and compensator arming from the synchronised inwin.
// Lock is declared after LOCK_CYCLES in-window cycles in a row and dropped after LOSS_CYCLES misses
// in a row. Once locked, arm waits for holdoff in-window cycles in a row. Any miss, a hold-off write
// or an offset hold drops it at once and restarts that count, and a pending mode change drops it.
module lock_det #(
    parameter int LOCK_CYCLES  = 32,
    parameter int LOSS_CYCLES  = 4,
    parameter int LOCK_TIMEOUT = 500
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       closed,          // loop closed, pfd_en high
    input  logic       inwin,
    input  logic       comp_enable,
    input  logic       hold,            // mode change pending
    input  logic       offset_hold,     // manual offset trims, or a trim change waiting
    input  logic [7:0] holdoff,
    input  logic       holdoff_write,
    output logic       locked,
    output logic       lost,
    output logic       timeout,
    output logic       arm
);

    localparam int TIMER_BITS = $clog2(LOCK_TIMEOUT + 1);

    logic [5:0]            in_count;
    logic [2:0]            miss_count;
    logic [7:0]            hold_count;
    logic [TIMER_BITS-1:0] timer;
    logic                  locked_next;
    logic [7:0]            hold_next;

    // lock and loss of lock
    always_comb begin
        locked_next = locked;
        if (!closed)
            locked_next = 1'b0;
        else if (!locked && inwin && in_count == 6'(LOCK_CYCLES - 1))
            locked_next = 1'b1;
        else if (locked && !inwin && miss_count == 3'(LOSS_CYCLES - 1))
            locked_next = 1'b0;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            locked     <= 1'b0;
            lost       <= 1'b0;
            in_count   <= '0;
            miss_count <= '0;
        end else begin
            locked <= locked_next;
            lost   <= locked && !locked_next && closed;

            if (!closed || locked || !inwin)
                in_count <= '0;
            else
                in_count <= in_count + 6'd1;

            if (!closed || !locked || inwin)
                miss_count <= '0;
            else
                miss_count <= miss_count + 3'd1;
        end
    end

    // search restart when no lock within LOCK_TIMEOUT cycles
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            timer   <= '0;
            timeout <= 1'b0;
        end else begin
            timeout <= 1'b0;
            if (!closed || locked) begin
                timer <= '0;
            end else if (timer == TIMER_BITS'(LOCK_TIMEOUT - 1)) begin
                timer   <= '0;
                timeout <= 1'b1;
            end else begin
                timer <= timer + 1'b1;
            end
        end
    end

    // hold-off count and arm
    always_comb begin
        if (!locked_next || !inwin || holdoff_write || offset_hold)
            hold_next = '0;
        else if (!locked)
            hold_next = '0;
        else if (hold_count != 8'hff)
            hold_next = hold_count + 8'd1;
        else
            hold_next = hold_count;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hold_count <= '0;
            arm        <= 1'b0;
        end else begin
            hold_count <= hold_next;
            arm        <= closed && locked_next && comp_enable && !hold && !offset_hold
                          && hold_next >= holdoff;
        end
    end

endmodule
