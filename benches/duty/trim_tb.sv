// dcc_trim against patterns of dc_hi by code: prints each pattern's codes in the order tried and the result
module trim_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        run = 1'b0;
    logic [31:0] pattern;
    logic [4:0]  trim;
    logic        done;
    logic        dc_hi;

    assign dc_hi = pattern[trim];

    dcc_trim #(.WAIT_CYCLES(4)) dut (
        .clk, .rst_n, .run, .manual(1'b0), .manual_trim(5'd0), .dc_hi, .trim, .done
    );

    always #1 clk = ~clk;

    task automatic search(input logic [31:0] value);
        pattern = value;
        run = 1'b0;
        repeat (2) @(posedge clk);
        run = 1'b1;
        @(posedge clk);
        $write("%08h", value);
        while (!done) begin
            @(negedge clk);
            if (dut.busy && dut.timer == 3)
                $write(" %0d", trim);
            @(posedge clk);
        end
        @(negedge clk);
        $display(" = %0d", trim);
    endtask

    initial begin
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        for (int threshold = 0; threshold <= 32; threshold++)
            search(32'hffffffff << threshold);
        for (int k = 0; k < 200; k++)
            search($urandom());
        $finish;
    end

endmodule
