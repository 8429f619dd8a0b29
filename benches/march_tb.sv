// One March C- test of the model at the TRIM code given by +trim=N

`timescale 1ns/1ps

module march_tb;

    localparam integer LIMIT = 400;

    `include "bist_harness.svh"

    sawtail memory (
        .CLK(clk), .WE(we), .WADDR(waddr), .D(d), .RE(re), .RADDR(raddr), .SLEEP(1'b0), .TRIM(trim), .VREF(vref),
        .Q(mem_q)
    );

    initial begin : test
        integer code;
        integer cycles;
        reg [4:0] verdict;

        if (!$value$plusargs("trim=%d", code) || code < 0 || code > 7)
            $fatal(1, "march_tb: no +trim=N with N from 0 to 7");
        trim = code;

        // The reset falls after time 0, so that the controller's process sees the edge.
        #(PERIOD_NS / 10);
        rst_n = 1'b0;
        vref = memory.vdd_v - VREF_DROP_V;
        if (LAUNCH_NS <= memory.hold_ns || PERIOD_NS - LAUNCH_NS <= memory.setup_ns)
            $fatal(1, "march_tb: a launch %.2f ns after the edge misses the macro's setup %.2f ns or hold %.2f ns",
                   LAUNCH_NS, memory.setup_ns, memory.hold_ns);

        // reset, then one start once the controller's reset synchroniser has let go
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        repeat (3) @(negedge clk);
        start = 1'b1;
        @(posedge clk);
        #(HIGH_NS / 2);
        start = 1'b0;

        cycles = 0;
        while (done !== 1'b1) begin
            if (cycles == LIMIT)
                $fatal(1, "march_tb: done did not rise within %0d cycles", LIMIT);
            @(posedge clk);
            cycles++;
            #(HIGH_NS / 2);
        end
        verdict = {pass, fail_addr};
        if (^verdict === 1'bx)
            $fatal(1, "march_tb: unknown verdict at done");

        $display("march code=%0d pass=%0d fail_addr=%0d cycles=%0d", code, pass, fail_addr, cycles);
        $finish(0);
    end

endmodule
