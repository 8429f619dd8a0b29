// March C- self-test controller for the sawtail register file
//
// The controller runs {any(w0); up(r0,w1); up(r1,w0); down(r0,w1); down(r1,w0); any(r0)} over the 16 words twice,
// first with all-zero and all-one words and then with 16'h5555 and 16'hAAAA, so that adjacent bits of a word also
// hold opposite values. One read or one write goes out per cycle, and a read steps the read address on while handing
// its own address to the write that follows. The macro takes an operation one edge after it is issued, so we capture
// Q one edge later still and compare it in the cycle after that. The first failing read's address over both passes
// is kept until the next start.

module sawtail_bist (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        start,
    output reg         done,
    output reg         pass,
    output reg  [3:0]  fail_addr,
    output wire        mem_we,
    output wire [3:0]  mem_waddr,
    output wire [15:0] mem_d,
    output wire        mem_re,
    output wire [3:0]  mem_raddr,
    input  wire [15:0] mem_q
);

    // March elements
    localparam [2:0] WRITE_ZERO = 3'd0;
    localparam [2:0] DOWN_FIRST = 3'd3;
    localparam [2:0] DOWN_LAST  = 3'd4;
    localparam [2:0] READ_ZERO  = 3'd5;

    // Reset is asserted at once and released through two flip-flops, because rst_n comes from the tester with no
    // timing to the clock.
    reg [1:0]  reset_sync;
    wire       reset_n = reset_sync[1];

    // The first stage takes rst_n itself as data, which is high whenever it is out of reset, so no tie cell is needed.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], rst_n};
    end

    // test state
    reg        running;
    reg [1:0]  finishing;
    reg [2:0]  element;
    reg        checkerboard;
    reg        writing;
    reg [3:0]  address;
    reg [3:0]  write_address;
    reg        start_level;
    reg        start_seen;

    // read taken by the macro, then its captured data
    reg        pending;
    reg        pending_value;
    reg        pending_checkerboard;
    reg [3:0]  pending_address;
    reg        checked;
    reg        checked_value;
    reg        checked_checkerboard;
    reg [3:0]  checked_address;
    reg [15:0] read_data;

    // operation decode
    wire down = element == DOWN_FIRST || element == DOWN_LAST;
    wire next_down = element + 3'd1 == DOWN_FIRST || element + 3'd1 == DOWN_LAST;
    wire [3:0] element_end = down ? 4'd0 : 4'd15;
    wire [3:0] next_start = next_down ? 4'd15 : 4'd0;
    wire [3:0] stepped = down ? address - 4'd1 : address + 4'd1;

    wire reading = running && element != WRITE_ZERO && !writing;
    wire read_value = !element[0];
    wire write_value = element[0];

    assign mem_we = running && (element == WRITE_ZERO || writing);
    assign mem_re = reading;
    assign mem_waddr = write_address;
    assign mem_raddr = address;
    assign mem_d = {16{write_value}} ^ {8{1'b0, checkerboard}};

    wire [15:0] expected = {16{checked_value}} ^ {8{1'b0, checked_checkerboard}};

    // An unknown bit on Q must fail the read, and only the else branch of an if catches X in simulation.
    reg matched;
    always @* begin
        if (read_data == expected)
            matched = 1'b1;
        else
            matched = 1'b0;
    end

    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            done <= 1'b0;
            pass <= 1'b0;
            fail_addr <= 4'd0;
            running <= 1'b0;
            finishing <= 2'b00;
            element <= WRITE_ZERO;
            checkerboard <= 1'b0;
            writing <= 1'b0;
            address <= 4'd0;
            write_address <= 4'd0;
            start_level <= 1'b0;
            start_seen <= 1'b0;
            pending <= 1'b0;
            pending_value <= 1'b0;
            pending_checkerboard <= 1'b0;
            pending_address <= 4'd0;
            checked <= 1'b0;
            checked_value <= 1'b0;
            checked_checkerboard <= 1'b0;
            checked_address <= 4'd0;
            read_data <= 16'd0;
        end else begin
            // start is registered first, so the tester's input reaches a single flip-flop
            start_level <= start;
            start_seen <= start_level;

            // compare the data captured at the last edge
            if (checked && !matched && pass) begin
                pass <= 1'b0;
                fail_addr <= checked_address;
            end

            // Q of the read that the macro took at the last edge
            checked <= pending;
            checked_value <= pending_value;
            checked_checkerboard <= pending_checkerboard;
            checked_address <= pending_address;
            read_data <= mem_q;

            pending <= reading;
            pending_value <= read_value;
            pending_checkerboard <= checkerboard;
            pending_address <= address;

            finishing <= {finishing[0], 1'b0};
            if (finishing[1])
                done <= 1'b1;

            // start from idle, or step the March
            if (start_level && !start_seen && !running && finishing == 2'b00) begin
                running <= 1'b1;
                done <= 1'b0;
                pass <= 1'b1;
                fail_addr <= 4'd0;
                element <= WRITE_ZERO;
                checkerboard <= 1'b0;
                writing <= 1'b0;
                address <= 4'd0;
                write_address <= 4'd0;
            end else if (running) begin
                if (element == WRITE_ZERO) begin
                    write_address <= write_address + 4'd1;
                    if (write_address == 4'd15)
                        element <= element + 3'd1;
                end else if (element == READ_ZERO) begin
                    address <= address + 4'd1;
                    if (address == 4'd15 && !checkerboard) begin
                        element <= WRITE_ZERO;
                        checkerboard <= 1'b1;
                        write_address <= 4'd0;
                    end else if (address == 4'd15) begin
                        running <= 1'b0;
                        finishing <= 2'b01;
                    end
                end else if (!writing) begin
                    writing <= 1'b1;
                    write_address <= address;
                    address <= address == element_end ? next_start : stepped;
                end else begin
                    writing <= 1'b0;
                    if (write_address == element_end)
                        element <= element + 3'd1;
                end
            end
        end
    end

endmodule
