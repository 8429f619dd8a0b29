// Reads the model cannot vouch for: inputs inside the setup or hold window, and a read and write of one row

`timescale 1ns/1ps

module model_timing_tb;

    reg clk = 0;
    reg we = 0;
    reg [3:0] waddr = 0;
    reg [15:0] d = 0;
    reg re = 0;
    reg [3:0] raddr = 0;
    real vref = 0.0;
    wire [15:0] q;

    sawtail dut (
        .CLK(clk), .WE(we), .WADDR(waddr), .D(d), .RE(re), .RADDR(raddr), .SLEEP(1'b0), .TRIM(3'd0), .VREF(vref),
        .Q(q)
    );

    initial begin
        #5.0;
        forever begin
            clk = 1;
            #2.25;
            clk = 0;
            #2.75;
        end
    end

    initial begin
        reg [15:0] setup;
        reg [15:0] hold;
        reg [15:0] same_row;
        reg [15:0] clean;

        wait (dut.loaded);
        vref = dut.vdd_v - 0.2;

        // rows 1 and 2
        @(negedge clk) {we, waddr, d} = {1'b1, 4'd1, 16'haaaa};
        @(negedge clk) {we, waddr, d} = {1'b1, 4'd2, 16'h5555};

        // RADDR settles 0.2 ns before the edge, inside the 0.5 ns setup
        @(negedge clk) {we, re, raddr} = {1'b0, 1'b1, 4'd2};
        #2.55 raddr = 4'd1;
        @(negedge clk) setup = q;

        // RADDR moves 0.1 ns after the edge, inside the 0.2 ns hold
        @(posedge clk) #0.1 raddr = 4'd2;
        @(negedge clk) hold = q;

        // read and write of row 1 in one cycle
        {we, waddr, d, raddr} = {1'b1, 4'd1, 16'h0f0f, 4'd1};
        @(negedge clk) same_row = q;

        // row 2, cleanly
        {we, raddr} = {1'b0, 4'd2};
        @(negedge clk) clean = q;

        $display("model_timing setup=%h hold=%h same_row=%h clean=%h", setup, hold, same_row, clean);
        $finish;
    end

endmodule
