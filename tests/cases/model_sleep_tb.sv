// SLEEP in the model: accesses ignored while asleep, X in the wake-up cycle, the supply current of each mode

`timescale 1ns/1ps

module model_sleep_tb;

    localparam real PERIOD_NS = 5.0;
    localparam real HIGH_NS = 2.25;

    reg clk = 0;
    reg we = 0;
    reg [3:0] waddr = 0;
    reg [15:0] d = 0;
    reg re = 0;
    reg [3:0] raddr = 0;
    reg sleep = 0;
    real vref = 0.0;
    wire [15:0] q;

    sawtail dut (
        .CLK(clk), .WE(we), .WADDR(waddr), .D(d), .RE(re), .RADDR(raddr), .SLEEP(sleep), .TRIM(3'd3), .VREF(vref),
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

    integer errors = 0;

    task automatic check(input string what, input bit good);
        if (!good) begin
            errors++;
            $display("FAIL %s", what);
        end
    endtask

    // Inputs change at the falling edge. Q and the current are looked at just before the next falling edge, when a
    // read of this corner has settled.
    task automatic cycle(input bit asleep, input bit write, input [3:0] write_row, input [15:0] word, input bit read,
                         input [3:0] read_row);
        @(negedge clk);
        {sleep, we, waddr, d, re, raddr} = {asleep, write, write_row, word, read, read_row};
        @(posedge clk);
        #(HIGH_NS - 0.05);
    endtask

    task automatic write(input [3:0] row, input [15:0] word);
        cycle(0, 1, row, word, 0, 0);
    endtask

    task automatic read(input [3:0] row, input [15:0] expected, input string what);
        cycle(0, 0, 0, 0, 1, row);
        check($sformatf("%s: read of row %0d gave %h, not %h", what, row, q, expected), q === expected);
    endtask

    task automatic awake_current(input string what);
        check($sformatf("%s: standby_a = %g, not the awake %g", what, dut.standby_a, dut.standby_supply_a),
              dut.standby_a == dut.standby_supply_a);
    endtask

    initial begin
        wait (dut.loaded);
        vref = dut.vdd_v - 0.2;
        check("sleep and awake currents are equal in the parameter file", dut.sleep_supply_a != dut.standby_supply_a);

        write(1, 16'ha5a5);
        write(2, 16'h0f0f);
        write(4, 16'h1234);
        awake_current("awake");
        read(1, 16'ha5a5, "awake");

        // asleep for three cycles, with a read of row 2 and a write of row 1 on the pins
        repeat (3) begin
            cycle(1, 1, 1, 16'hffff, 1, 2);
            check($sformatf("asleep: Q moved to %h", q), q === 16'ha5a5);
            check($sformatf("asleep: standby_a = %g, not the sleep %g", dut.standby_a, dut.sleep_supply_a),
                  dut.standby_a == dut.sleep_supply_a);
        end

        // wake-up cycle, then the data one cycle later
        cycle(0, 0, 0, 0, 1, 2);
        check($sformatf("wake-up read gave %h, not all X", q), q === 16'hxxxx);
        awake_current("wake-up");
        read(2, 16'h0f0f, "after wake-up");
        read(1, 16'ha5a5, "write while asleep");

        // a write in the wake-up cycle spoils its row, and the write one cycle later lands
        cycle(1, 0, 0, 0, 0, 0);
        cycle(0, 1, 4, 16'h5a5a, 0, 0);
        write(2, 16'h3c3c);
        read(4, 16'hxxxx, "wake-up write");
        read(2, 16'h3c3c, "write after wake-up");

        // SLEEP rising 0.2 ns before the edge, inside the setup window, leaves the mode unknown for two cycles
        @(negedge clk);
        {re, raddr} = {1'b1, 4'd2};
        #(PERIOD_NS - HIGH_NS - 0.2);
        sleep = 1;
        @(posedge clk);
        #(HIGH_NS - 0.05);
        check($sformatf("read with SLEEP inside setup gave %h, not all X", q), q === 16'hxxxx);
        check($sformatf("unknown mode: standby_a = %g, not the larger current", dut.standby_a),
              dut.standby_a == (dut.sleep_supply_a > dut.standby_supply_a ? dut.sleep_supply_a : dut.standby_supply_a));
        cycle(0, 0, 0, 0, 1, 2);
        check($sformatf("read after an unknown mode gave %h, not all X", q), q === 16'hxxxx);
        read(2, 16'h3c3c, "after an unknown mode");
        awake_current("after an unknown mode");

        $display("model_sleep errors=%0d", errors);
        $finish;
    end

endmodule
