// Register block on the reference clock, with the compensator's fire counter.
// Writes that would change cal, pfd_en, band, m or vsel raise change_request instead of acting, and
// the sequencer takes them once arm is low. Each fire pulse clocks a small Gray counter in its own
// domain, so pulses much shorter than a reference cycle are counted, and reads return one cycle
// after the address.
module regs #(
    parameter logic [7:0] HOLDOFF_DEFAULT = 8'd64,
    parameter logic [7:0] HOLDOFF_MIN     = 8'd32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,

    input  logic       fire_p,
    input  logic       fire_n,

    // control
    output logic       enable,
    output logic       comp_enable,
    output logic       manual_band,
    output logic       manual_trim,
    output logic       manual_offset,
    output logic [4:0] ndiv,
    output logic [6:0] band_manual,
    output logic [4:0] trim_manual,
    output logic [5:0] offp_manual,
    output logic [5:0] offn_manual,
    output logic [7:0] holdoff,
    output logic       holdoff_write,
    output logic       change_request,

    // status
    input  logic [6:0] band,
    input  logic [4:0] trim,
    input  logic [5:0] tp,
    input  logic [5:0] tn,
    input  logic       locked,
    input  logic       lost,
    input  logic       unreachable,
    input  logic       arm,
    input  logic       clk_ok,
    input  logic [1:0] state,
    output logic       irq
);

    localparam logic [3:0] CTRL = 4'd0, NDIV = 4'd1, BAND = 4'd2, TRIM = 4'd3, OFFP = 4'd4,
                           OFFN = 4'd5, HOLDOFF = 4'd6, STATUS = 4'd7, FIRES = 4'd8;

    logic       lol, cfg_err;
    logic [7:0] fires;
    logic [7:0] ctrl_read, status_read;

    assign ctrl_read   = {2'b00, manual_offset, manual_trim, manual_band, comp_enable, 1'b0, enable};
    assign status_read = {state, cfg_err, clk_ok, arm, unreachable, lol, locked};
    assign irq         = lol || unreachable || cfg_err;

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable         <= 1'b1;
            comp_enable    <= 1'b1;
            manual_band    <= 1'b0;
            manual_trim    <= 1'b0;
            manual_offset  <= 1'b0;
            ndiv           <= 5'd16;
            band_manual    <= 7'd64;
            trim_manual    <= 5'd16;
            offp_manual    <= 6'd32;
            offn_manual    <= 6'd32;
            holdoff        <= HOLDOFF_DEFAULT;
            holdoff_write  <= 1'b0;
            change_request <= 1'b0;
            lol            <= 1'b0;
            cfg_err        <= 1'b0;
        end else begin
            holdoff_write  <= 1'b0;
            change_request <= 1'b0;
            if (lost)
                lol <= 1'b1;

            if (we) begin
                case (addr)
                    CTRL: begin
                        enable        <= wdata[0];
                        comp_enable   <= wdata[2];
                        manual_band   <= wdata[3];
                        manual_trim   <= wdata[4];
                        manual_offset <= wdata[5];
                        if (wdata[1] || wdata[0] != enable || wdata[3] != manual_band)
                            change_request <= 1'b1;
                    end
                    NDIV: begin
                        if (wdata >= 8'd8 && wdata <= 8'd16) begin
                            ndiv           <= wdata[4:0];
                            change_request <= 1'b1;
                        end else begin
                            cfg_err <= 1'b1;
                        end
                    end
                    BAND: begin
                        band_manual <= wdata[6:0];
                        if (manual_band)
                            change_request <= 1'b1;
                    end
                    TRIM: trim_manual <= wdata[4:0];
                    OFFP: offp_manual <= wdata[5:0];
                    OFFN: offn_manual <= wdata[5:0];
                    HOLDOFF: begin
                        if (wdata >= HOLDOFF_MIN) begin
                            holdoff       <= wdata;
                            holdoff_write <= 1'b1;
                        end else begin
                            cfg_err <= 1'b1;
                        end
                    end
                    STATUS: begin
                        if (wdata[1])
                            lol <= lost;
                        if (wdata[5])
                            cfg_err <= 1'b0;
                    end
                    default: ;
                endcase
            end
        end
    end

    // fire capture, one Gray counter a polarity
    logic [2:0] count_p, count_n, gray_p, gray_n, sync_p, sync_n;
    logic [2:0] seen_p, seen_n, now_p, now_n, new_p, new_n;
    logic [8:0] fires_sum;

    always_ff @(posedge fire_p or negedge rst_n) begin
        if (!rst_n) begin
            count_p <= '0;
            gray_p  <= '0;
        end else begin
            count_p <= count_p + 3'd1;
            gray_p  <= (count_p + 3'd1) ^ ((count_p + 3'd1) >> 1);
        end
    end

    always_ff @(posedge fire_n or negedge rst_n) begin
        if (!rst_n) begin
            count_n <= '0;
            gray_n  <= '0;
        end else begin
            count_n <= count_n + 3'd1;
            gray_n  <= (count_n + 3'd1) ^ ((count_n + 3'd1) >> 1);
        end
    end

    sync #(.WIDTH(3)) fire_p_sync (.clk, .rst_n, .d(gray_p), .q(sync_p));
    sync #(.WIDTH(3)) fire_n_sync (.clk, .rst_n, .d(gray_n), .q(sync_n));

    assign now_p     = {sync_p[2], sync_p[2] ^ sync_p[1], sync_p[2] ^ sync_p[1] ^ sync_p[0]};
    assign now_n     = {sync_n[2], sync_n[2] ^ sync_n[1], sync_n[2] ^ sync_n[1] ^ sync_n[0]};
    assign new_p     = now_p - seen_p;
    assign new_n     = now_n - seen_n;
    assign fires_sum = {1'b0, fires} + {6'd0, new_p} + {6'd0, new_n};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            seen_p <= '0;
            seen_n <= '0;
            fires  <= '0;
        end else begin
            seen_p <= now_p;
            seen_n <= now_n;
            if (we && addr == FIRES)
                fires <= '0;
            else
                fires <= fires_sum[8] ? 8'hff : fires_sum[7:0];
        end
    end

    // read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rdata <= '0;
        end else begin
            case (addr)
                CTRL:    rdata <= ctrl_read;
                NDIV:    rdata <= {3'b000, ndiv};
                BAND:    rdata <= {1'b0, band};
                TRIM:    rdata <= {3'd0, trim};
                OFFP:    rdata <= {2'b00, tp};
                OFFN:    rdata <= {2'b00, tn};
                HOLDOFF: rdata <= holdoff;
                STATUS:  rdata <= status_read;
                FIRES:   rdata <= fires;
                default: rdata <= '0;
            endcase
        end
    end

endmodule
