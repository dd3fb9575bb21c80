// Icarus reset test of boret_ctrl: every output bit must be known during and after reset
`timescale 1ns / 1ps
module reset_tb;

    localparam int OUTPUT_BITS = 44;

    logic       clk = 1'b0, rst_n = 1'b1;
    logic       fb = 1'b0, inwin = 1'b0, dc_hi = 1'b0, trip_p = 1'b0, trip_n = 1'b0;
    logic       fire_p = 1'b0, fire_n = 1'b0, we = 1'b0;
    logic [3:0] addr = 4'd0;
    logic [7:0] wdata = 8'd0;

    logic [7:0] rdata;
    logic       en, cal, pfd_en, arm, irq;
    logic [1:0] vsel;
    logic [6:0] band;
    logic [4:0] m;
    logic [4:0] trim;
    logic [5:0] tp, tn;

    boret_ctrl dut (.*);

    always #2 clk = ~clk;

    logic [OUTPUT_BITS-1:0] outputs, ever_unknown = '0;

    assign outputs = {rdata, en, cal, vsel, pfd_en, arm, band, m, trim, tp, tn, irq};

    task automatic sample();
        for (int i = 0; i < OUTPUT_BITS; i++)
            if ($isunknown(outputs[i]))
                ever_unknown[i] = 1'b1;
    endtask

    initial begin
        int unknown;

        // reset asserted by an edge, held, then released, with every input known
        #1 rst_n = 1'b0;
        repeat (4) begin
            @(negedge clk);
            sample();
        end
        rst_n = 1'b1;
        repeat (200) begin
            @(negedge clk);
            sample();
        end

        unknown = $countones(ever_unknown);
        if (unknown != 0)
            $display("unknown output bits: %b", ever_unknown);
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
