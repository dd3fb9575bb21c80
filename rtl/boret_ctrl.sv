// BORET control logic, clocked by the reference. Register fields are listed in rtl/README.md.
//
// CTRL    (0)  [0] enable, [1] restart (reads 0), [2] comp_enable, [3] manual band,
//              [4] manual trim, [5] manual offset trims
// NDIV    (1)  [4:0] M, 8 to 16
// BAND    (2)  [6:0] manual band on write, band in use on read
// TRIM    (3)  [4:0] manual duty trim on write, trim in use on read
// OFFP    (4)  [5:0] manual tp on write, tp in use on read
// OFFN    (5)  [5:0] manual tn on write, tn in use on read
// HOLDOFF (6)  [7:0] hold-off in reference cycles, 32 to 255
// STATUS  (7)  [0] locked, [1] lol, [2] unreachable, [3] armed, [4] clk_ok, [5] cfg_err, [7:6] state
// FIRES   (8)  [7:0] compensator fires, saturating, cleared on write
module boret_ctrl #(
    parameter int BIAS_CYCLES     = 64,
    parameter int SETTLE_CYCLES   = 50,
    parameter int OFFSET_WAIT     = 8,
    parameter int THRESHOLD_CODES = 5,
    parameter int COUNT_CYCLES    = 64,
    parameter int ANSWER_CYCLES   = 32,
    parameter int LOCK_CYCLES     = 32,
    parameter int LOSS_CYCLES     = 4,
    parameter int LOCK_TIMEOUT    = 500,
    parameter int DCC_WAIT        = 32,
    parameter int HOLDOFF_DEFAULT = 64,
    parameter int HOLDOFF_MIN     = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       inwin, dc_hi, trip_p, trip_n,
    input  logic       fire_p, fire_n,
    input  logic       we,
    input  logic [3:0] addr,
    input  logic [7:0] wdata,
    output logic [7:0] rdata,
    output logic       en, cal,
    output logic [1:0] vsel,
    output logic       pfd_en, arm,
    output logic [6:0] band,
    output logic [4:0] m,
    output logic [4:0] trim,
    output logic [5:0] tp, tn,
    output logic       irq
);

    logic inwin_sync, dc_hi_sync, trip_p_sync, trip_n_sync;

    logic       enable, comp_enable, manual_band, manual_trim, manual_offset;
    logic [4:0] ndiv;
    logic [6:0] band_manual;
    logic [4:0] trim_manual;
    logic [5:0] offp_manual, offn_manual;
    logic [7:0] holdoff;
    logic       holdoff_write, change_request, change_pending, offset_hold;

    logic       search_run, search_done, search_unreachable;
    logic       closed, locked, lost, timeout, trim_run, trim_done;
    logic       unreachable, clk_ok;
    logic [1:0] state_code;

    // input synchronisers
    sync #(.WIDTH(4)) input_sync (
        .clk, .rst_n,
        .d({inwin, dc_hi, trip_p, trip_n}),
        .q({inwin_sync, dc_hi_sync, trip_p_sync, trip_n_sync})
    );

    regs #(
        .HOLDOFF_DEFAULT(8'(HOLDOFF_DEFAULT)),
        .HOLDOFF_MIN    (8'(HOLDOFF_MIN))
    ) registers (
        .clk, .rst_n, .we, .addr, .wdata, .rdata, .fire_p, .fire_n,
        .enable, .comp_enable, .manual_band, .manual_trim, .manual_offset,
        .ndiv, .band_manual, .trim_manual, .offp_manual, .offn_manual,
        .holdoff, .holdoff_write, .change_request,
        .band, .trim, .tp, .tn, .locked, .lost, .unreachable, .arm, .clk_ok,
        .state(state_code), .irq
    );

    seq #(
        .BIAS_CYCLES    (BIAS_CYCLES),
        .SETTLE_CYCLES  (SETTLE_CYCLES),
        .OFFSET_WAIT    (OFFSET_WAIT),
        .THRESHOLD_CODES(THRESHOLD_CODES)
    ) sequencer (
        .clk, .rst_n, .enable, .manual_offset, .offp_manual, .offn_manual, .ndiv,
        .change_request, .trip_p(trip_p_sync), .trip_n(trip_n_sync),
        .search_done, .search_unreachable, .band, .locked, .timeout, .arm,
        .en, .cal, .pfd_en, .m, .tp, .tn, .offset_hold, .search_run, .closed, .trim_run,
        .change_pending, .unreachable, .state_code
    );

    band_search #(
        .COUNT_CYCLES (COUNT_CYCLES),
        .SETTLE_CYCLES(SETTLE_CYCLES),
        .ANSWER_CYCLES(ANSWER_CYCLES)
    ) search (
        .clk, .rst_n, .fb, .run(search_run), .manual(manual_band), .manual_band(band_manual),
        .band, .vsel, .done(search_done), .unreachable(search_unreachable)
    );

    lock_det #(
        .LOCK_CYCLES (LOCK_CYCLES),
        .LOSS_CYCLES (LOSS_CYCLES),
        .LOCK_TIMEOUT(LOCK_TIMEOUT)
    ) lock (
        .clk, .rst_n, .closed, .inwin(inwin_sync), .comp_enable,
        .hold(change_pending || change_request), .offset_hold, .holdoff, .holdoff_write,
        .locked, .lost, .timeout, .arm
    );

    dcc_trim #(
        .WAIT_CYCLES(DCC_WAIT)
    ) duty (
        .clk, .rst_n, .run(trim_run), .manual(manual_trim), .manual_trim(trim_manual),
        .dc_hi(dc_hi_sync), .trim, .done(trim_done)
    );

    assign clk_ok = closed && locked && trim_done;

endmodule
