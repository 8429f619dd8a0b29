// Model access at one TRIM code: the read of a 0 and of a 1 from the rising clock edge to Q

`timescale 1ns/1ps

module model_access_tb;

    localparam real PERIOD_NS = 5.0;
    localparam real HIGH_NS = 2.25;
    localparam real VREF_DROP_V = 0.2;
    localparam [3:0] ZERO_ROW = 4'd3;
    localparam [3:0] ONE_ROW = 4'd12;

    reg clk = 0;
    reg we = 0;
    reg [3:0] waddr = 0;
    reg [15:0] d = 0;
    reg re = 0;
    reg [3:0] raddr = 0;
    reg [2:0] trim;
    real vref = 0.0;
    wire [15:0] q;

    sawtail dut (
        .CLK(clk), .WE(we), .WADDR(waddr), .D(d), .RE(re), .RADDR(raddr), .SLEEP(1'b0), .TRIM(trim), .VREF(vref),
        .Q(q)
    );

    initial begin
        #(PERIOD_NS);
        forever begin
            clk = 1;
            #(HIGH_NS);
            clk = 0;
            #(PERIOD_NS - HIGH_NS);
        end
    end

    // Inputs change on the falling edge, a setup and a hold window away from either rising edge.
    task automatic write(input [3:0] row, input [15:0] word);
        @(negedge clk);
        we = 1;
        waddr = row;
        d = word;
        re = 0;
        @(posedge clk);
    endtask

    task automatic read(input [3:0] row, input [15:0] expected, output real access);
        real rise;
        bit settled;

        @(negedge clk);
        we = 0;
        re = 1;
        raddr = row;
        @(posedge clk);
        rise = $realtime;

        settled = 0;
        fork
            begin
                wait (q === expected);
                access = $realtime - rise;
                settled = 1;
            end
            #(PERIOD_NS - 0.01);
        join_any
        disable fork;
        if (!settled)
            $fatal(1, "model_access_tb: read of row %0d gave %b, not %b, within the cycle", row, q, expected);

        #(rise + PERIOD_NS - 0.01 - $realtime);
        if (q !== expected)
            $fatal(1, "model_access_tb: read of row %0d changed to %b before the next edge", row, q);
    endtask

    initial begin
        integer code;
        real access_zero;
        real access_one;

        if (!$value$plusargs("trim=%d", code) || code < 0 || code > 7)
            $fatal(1, "model_access_tb: give +trim=N with N from 0 to 7");
        trim = code;
        wait (dut.loaded);
        vref = dut.vdd_v - VREF_DROP_V;

        write(ZERO_ROW, 16'h0000);
        write(ONE_ROW, 16'hffff);

        // Q must change in every measured read, so the 0 is read between two reads of 1.
        read(ONE_ROW, 16'hffff, access_one);
        read(ZERO_ROW, 16'h0000, access_zero);
        read(ONE_ROW, 16'hffff, access_one);

        $display("model_access code=%0d read0_ns=%.4f read1_ns=%.4f", code, access_zero, access_one);
        $finish;
    end

endmodule
