// March C- controller around the model, on a clean memory and on faulty ones

`timescale 1ns/1ps

// fault kinds
`define FAULT_NONE     0
`define FAULT_STUCK    1
`define FAULT_UNKNOWN  2
`define FAULT_COUPLING 3
`define FAULT_STATE    4

// The model with faults of our own around it. A stuck or unknown cell changes the data of every write to its row.
// A coupling fault must change a second row in the cycle of the aggressor's write, which no pin of the macro can do,
// so we set the victim bit in the model's array at the falling edge, after the write and before the next read.
// A state coupling fault between two bits of one row also acts on the data of each write to that row, because the
// aggressor bit changes only with a write of the whole row.
module faulty_sawtail (
    input  wire        CLK,
    input  wire        WE,
    input  wire [3:0]  WADDR,
    input  wire [15:0] D,
    input  wire        RE,
    input  wire [3:0]  RADDR,
    input  wire [2:0]  TRIM,
    input  real        VREF,
    output wire [15:0] Q,
    input  integer     kind,
    input  wire [3:0]  aggressor,
    input  integer     aggressor_bit,
    input  wire        rising,
    input  wire        holding,
    input  wire [3:0]  victim,
    input  integer     victim_bit,
    input  wire        forced
);

    reg [15:0] data;
    always @* begin
        data = D;
        if (WE === 1'b1 && WADDR === victim) begin
            if (kind == `FAULT_STUCK)
                data[victim_bit] = forced;
            else if (kind == `FAULT_UNKNOWN)
                data[victim_bit] = 1'bx;
            else if (kind == `FAULT_STATE && D[aggressor_bit] === holding)
                data[victim_bit] = forced;
        end
    end

    sawtail memory (
        .CLK(CLK), .WE(WE), .WADDR(WADDR), .D(data), .RE(RE), .RADDR(RADDR), .SLEEP(1'b0), .TRIM(TRIM), .VREF(VREF),
        .Q(Q)
    );

    // coupling, with the data last written to each row as seen on the pins
    reg [15:0] written [0:15];
    always @(posedge CLK) begin : coupling
        reg previous_bit;
        reg new_bit;
        if (WE === 1'b1 && ^WADDR !== 1'bx) begin
            previous_bit = written[WADDR][aggressor_bit];
            new_bit = D[aggressor_bit];
            written[WADDR] = D;
            if (kind == `FAULT_COUPLING && WADDR == aggressor && previous_bit === !rising && new_bit === rising) begin
                @(negedge CLK);
                memory.rows[victim][victim_bit] = forced;
            end
        end
    end

endmodule


module selftest_tb;

    localparam integer OPERATIONS = 320;
    localparam integer LATENCY = 323;
    localparam integer LIMIT = 400;
    localparam integer WATCHDOG = 20000;

    `include "bist_harness.svh"

    // memory and its fault
    integer kind = `FAULT_NONE;
    reg [3:0] aggressor = 4'd0;
    integer aggressor_bit = 0;
    reg rising = 1'b0;
    reg holding = 1'b0;
    reg [3:0] victim = 4'd0;
    integer victim_bit = 0;
    reg forced = 1'b0;

    faulty_sawtail memory (
        .CLK(clk), .WE(we), .WADDR(waddr), .D(d), .RE(re), .RADDR(raddr), .TRIM(trim), .VREF(vref), .Q(mem_q),
        .kind(kind), .aggressor(aggressor), .aggressor_bit(aggressor_bit), .rising(rising), .holding(holding),
        .victim(victim), .victim_bit(victim_bit), .forced(forced)
    );

    // bookkeeping
    integer failures = 0;
    integer cases = 0;
    string current = "";

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s: %s", current, message);
    endtask

    task automatic begin_case(input string name);
        current = name;
        cases++;
    endtask

    // Icarus 13 gets $isunknown wrong on some concatenations, so we reduce a plain vector instead.
    function automatic bit outputs_unknown();
        reg [31:0] outputs;
        outputs = {done, pass, fail_addr, mem_we, mem_waddr, mem_d, mem_re, mem_raddr};
        outputs_unknown = ^outputs === 1'bx;
    endfunction

    // expected March C- schedule, solid words and then the checkerboard
    reg expected_write [0:OPERATIONS-1];
    reg [3:0] expected_address [0:OPERATIONS-1];
    reg [15:0] expected_data [0:OPERATIONS-1];

    task automatic expect_operation(inout integer count, input bit write, input integer address, input bit value,
                                    input [15:0] background);
        expected_write[count] = write;
        expected_address[count] = address;
        expected_data[count] = {16{value}} ^ background;
        count++;
    endtask

    task automatic expect_march(inout integer count, input [15:0] background);
        for (integer a = 0; a < 16; a++)
            expect_operation(count, 1, a, 0, background);
        for (integer a = 0; a < 16; a++) begin
            expect_operation(count, 0, a, 0, background);
            expect_operation(count, 1, a, 1, background);
        end
        for (integer a = 0; a < 16; a++) begin
            expect_operation(count, 0, a, 1, background);
            expect_operation(count, 1, a, 0, background);
        end
        for (integer a = 15; a >= 0; a--) begin
            expect_operation(count, 0, a, 0, background);
            expect_operation(count, 1, a, 1, background);
        end
        for (integer a = 15; a >= 0; a--) begin
            expect_operation(count, 0, a, 1, background);
            expect_operation(count, 1, a, 0, background);
        end
        for (integer a = 0; a < 16; a++)
            expect_operation(count, 0, a, 0, background);
    endtask

    initial begin : schedule
        integer count;
        count = 0;
        expect_march(count, 16'h0000);
        expect_march(count, 16'h5555);
    end

    // Every operation that the macro takes is checked against the schedule, with the index counted from the start.
    integer seen = 0;
    integer schedule_errors = 0;
    always @(posedge clk) begin
        if (we === 1'b1 || re === 1'b1) begin
            if (seen >= OPERATIONS || we !== !re) begin
                schedule_errors++;
            end else if (expected_write[seen]) begin
                if (!we || waddr !== expected_address[seen] || d !== expected_data[seen])
                    schedule_errors++;
            end else if (!re || raddr !== expected_address[seen]) begin
                schedule_errors++;
            end
            seen++;
        end else if (we !== 1'b0 || re !== 1'b0) begin
            schedule_errors++;
        end
    end

    // runs

    task automatic pulse_start();
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
    endtask

    // One test from a start pulse: schedule, latency and verdict.
    task automatic run(input bit expected_pass, input [3:0] expected_address);
        integer cycles;
        @(negedge clk);
        seen = 0;
        schedule_errors = 0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        cycles = 1;
        @(posedge clk);
        #(HIGH_NS / 2);
        if (done !== 1'b0)
            fail("done did not fall at the start");
        while (done !== 1'b1 && cycles < LIMIT) begin
            @(posedge clk);
            cycles++;
            #(HIGH_NS / 2);
        end
        if (done !== 1'b1) begin
            fail($sformatf("done did not rise within %0d cycles", LIMIT));
            return;
        end
        if (cycles != LATENCY)
            fail($sformatf("done rose %0d cycles after start was sampled, not %0d", cycles, LATENCY));
        if (seen != OPERATIONS || schedule_errors != 0)
            fail($sformatf("the macro took %0d operations with %0d off the March C- schedule", seen, schedule_errors));
        if (outputs_unknown())
            fail("an output is unknown at done");
        else if (pass !== expected_pass)
            fail($sformatf("pass = %0b, expected %0b", pass, expected_pass));
        else if (!expected_pass && fail_addr !== expected_address)
            fail($sformatf("fail_addr = %0d, expected %0d", fail_addr, expected_address));
        else if (expected_pass && fail_addr !== 4'd0)
            fail($sformatf("fail_addr = %0d on a pass", fail_addr));
        $display("case %s: pass=%0b fail_addr=%0d cycles=%0d", current, pass, fail_addr, cycles);
    endtask

    // The verdict and the idle outputs must stay put until the next start.
    task automatic hold_after_done(input integer count);
        reg [5:0] verdict;
        verdict = {done, pass, fail_addr};
        repeat (count) begin
            @(negedge clk);
            if ({done, pass, fail_addr} !== verdict || mem_we !== 1'b0 || mem_re !== 1'b0) begin
                fail("outputs moved after done");
                return;
            end
        end
    endtask

    task automatic clear_fault();
        kind = `FAULT_NONE;
    endtask

    task automatic stuck(input bit value);
        kind = `FAULT_STUCK;
        victim = 4'd5;
        victim_bit = 9;
        forced = value;
    endtask

    task automatic coupling(input [3:0] from, input [3:0] to, input bit transition, input bit value);
        kind = `FAULT_COUPLING;
        aggressor = from;
        aggressor_bit = 3;
        victim = to;
        victim_bit = 12;
        rising = transition;
        forced = value;
    endtask

    // Bit 3 and bit 4 of row 5, one the aggressor of the other: the victim is forced while the aggressor holds a value.
    task automatic state_coupling(input integer from_bit, input bit state, input bit value);
        kind = `FAULT_STATE;
        victim = 4'd5;
        aggressor_bit = from_bit;
        holding = state;
        victim_bit = from_bit == 3 ? 4 : 3;
        forced = value;
    endtask

    task automatic reset_checks();
        begin_case("reset");
        start = 1'bx;
        rst_n = 1'b0;
        #(PERIOD_NS / 4);
        if (outputs_unknown())
            fail("an output is unknown or floating while reset is asserted");
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4);
        if (outputs_unknown() || done !== 1'b0 || mem_we !== 1'b0 || mem_re !== 1'b0)
            fail("reset does not hold the controller idle with known outputs");
        @(negedge clk);
        start = 1'b0;
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            if (outputs_unknown() || done !== 1'b0 || mem_we !== 1'b0 || mem_re !== 1'b0)
                fail("an output is unknown or active after reset");
        end
    endtask

    // A reset in the middle of a test must act at once, between edges.
    task automatic reset_during_run();
        begin_case("reset_during_run");
        pulse_start();
        repeat (50) @(posedge clk);
        #(HIGH_NS + 0.7);
        rst_n = 1'b0;
        #0.1;
        if (outputs_unknown() || done !== 1'b0 || pass !== 1'b0 || fail_addr !== 4'd0 || mem_we !== 1'b0 ||
            mem_re !== 1'b0)
            fail("the asynchronous reset did not return the outputs to idle");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        run(1'b1, 4'd0);
    endtask

    // A start held high, or pulsed while running, gives one test only.
    task automatic start_level();
        integer cycles;
        begin_case("start_held_high");
        @(negedge clk);
        seen = 0;
        schedule_errors = 0;
        start = 1'b1;
        repeat (2) @(negedge clk);
        if (done !== 1'b0)
            fail("done did not fall at the start");
        cycles = 0;
        while (done !== 1'b1 && cycles < LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        repeat (20) @(negedge clk);
        if (done !== 1'b1 || seen != OPERATIONS || schedule_errors != 0)
            fail($sformatf("a start held high gave done = %0b after %0d operations, %0d off the schedule", done, seen,
                           schedule_errors));
        start = 1'b0;

        begin_case("start_while_running");
        @(negedge clk);
        seen = 0;
        schedule_errors = 0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (70) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (done === 1'b1);
        repeat (20) @(negedge clk);
        if (seen != OPERATIONS || schedule_errors != 0 || pass !== 1'b1)
            fail($sformatf("a start while running gave %0d operations, %0d off the schedule", seen, schedule_errors));
    endtask

    initial begin : watchdog
        #(WATCHDOG * PERIOD_NS);
        $fatal(1, "selftest_tb: watchdog after %0d cycles", WATCHDOG);
    end

    initial begin : cases_run
        if (!$value$plusargs("trim=%d", trim) || ^trim === 1'bx)
            $fatal(1, "selftest_tb: no +trim=N");
        #(PERIOD_NS / 10);
        vref = memory.memory.vdd_v - VREF_DROP_V;
        if (LAUNCH_NS <= memory.memory.hold_ns || PERIOD_NS - LAUNCH_NS <= memory.memory.setup_ns)
            $fatal(1, "selftest_tb: a launch %.2f ns after the edge misses the macro's setup %.2f ns or hold %.2f ns",
                   LAUNCH_NS, memory.memory.setup_ns, memory.memory.hold_ns);

        reset_checks();

        begin_case("clean");
        run(1'b1, 4'd0);
        hold_after_done(10);

        // A stuck or unknown cell in row 5 is first read wrong in row 5.
        begin_case("stuck_at_0_row5");
        stuck(1'b0);
        run(1'b0, 4'd5);

        begin_case("stuck_at_1_row5");
        stuck(1'b1);
        run(1'b0, 4'd5);

        begin_case("unknown_cell_row5");
        kind = `FAULT_UNKNOWN;
        run(1'b0, 4'd5);

        // Only the victim row ever reads wrong, and every element that crosses the pair reads the victim before it
        // writes it, so the first failing read is the victim's: row 6 for the faults from row 5, row 5 the other way.
        begin_case("coupling_5_rise_sets_6");
        coupling(4'd5, 4'd6, 1'b1, 1'b1);
        run(1'b0, 4'd6);

        begin_case("coupling_5_rise_clears_6");
        coupling(4'd5, 4'd6, 1'b1, 1'b0);
        run(1'b0, 4'd6);

        begin_case("coupling_5_fall_sets_6");
        coupling(4'd5, 4'd6, 1'b0, 1'b1);
        run(1'b0, 4'd6);

        begin_case("coupling_5_fall_clears_6");
        coupling(4'd5, 4'd6, 1'b0, 1'b0);
        run(1'b0, 4'd6);

        begin_case("coupling_6_rise_sets_5");
        coupling(4'd6, 4'd5, 1'b1, 1'b1);
        run(1'b0, 4'd5);

        begin_case("coupling_6_rise_clears_5");
        coupling(4'd6, 4'd5, 1'b1, 1'b0);
        run(1'b0, 4'd5);

        begin_case("coupling_6_fall_sets_5");
        coupling(4'd6, 4'd5, 1'b0, 1'b1);
        run(1'b0, 4'd5);

        begin_case("coupling_6_fall_clears_5");
        coupling(4'd6, 4'd5, 1'b0, 1'b0);
        run(1'b0, 4'd5);

        // State coupling inside row 5. Where the victim is forced to the aggressor's own value, the solid words never
        // show it and only the checkerboard pass fails.
        begin_case("state_3_high_sets_4");
        state_coupling(3, 1'b1, 1'b1);
        run(1'b0, 4'd5);

        begin_case("state_4_high_sets_3");
        state_coupling(4, 1'b1, 1'b1);
        run(1'b0, 4'd5);

        begin_case("state_3_low_clears_4");
        state_coupling(3, 1'b0, 1'b0);
        run(1'b0, 4'd5);

        begin_case("state_4_low_clears_3");
        state_coupling(4, 1'b0, 1'b0);
        run(1'b0, 4'd5);

        begin_case("state_3_high_clears_4");
        state_coupling(3, 1'b1, 1'b0);
        run(1'b0, 4'd5);

        begin_case("state_4_high_clears_3");
        state_coupling(4, 1'b1, 1'b0);
        run(1'b0, 4'd5);

        begin_case("state_3_low_sets_4");
        state_coupling(3, 1'b0, 1'b1);
        run(1'b0, 4'd5);

        begin_case("state_4_low_sets_3");
        state_coupling(4, 1'b0, 1'b1);
        run(1'b0, 4'd5);

        // A second start after a failing test runs a fresh one.
        begin_case("restart_after_fail");
        clear_fault();
        run(1'b1, 4'd0);

        start_level();
        reset_during_run();

        $display("selftest cases = %0d failures = %0d", cases, failures);
        $finish(0);
    end

endmodule
