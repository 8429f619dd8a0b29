// Clock and controller of the self-test testbenches, included in their module bodies

// The controller's outputs reach the memory 0.3 ns after the edge, as flip-flops on the same clock would drive them,
// which is also how the macro's own pattern bench drives its inputs.

localparam real PERIOD_NS = 5.0;
localparam real HIGH_NS = 2.25;
localparam real VREF_DROP_V = 0.2;
localparam real LAUNCH_NS = 0.3;

// clock, reset and start
reg clk = 1'b0;
reg rst_n;
reg start = 1'b0;
reg [2:0] trim;
real vref = 0.0;

initial begin
    #(PERIOD_NS);
    forever begin
        clk = 1'b1;
        #(HIGH_NS);
        clk = 1'b0;
        #(PERIOD_NS - HIGH_NS);
    end
end

// controller
wire done;
wire pass;
wire [3:0] fail_addr;
wire mem_we;
wire [3:0] mem_waddr;
wire [15:0] mem_d;
wire mem_re;
wire [3:0] mem_raddr;
wire [15:0] mem_q;

sawtail_bist controller (
    .clk(clk), .rst_n(rst_n), .start(start), .done(done), .pass(pass), .fail_addr(fail_addr),
    .mem_we(mem_we), .mem_waddr(mem_waddr), .mem_d(mem_d), .mem_re(mem_re), .mem_raddr(mem_raddr), .mem_q(mem_q)
);

wire #(LAUNCH_NS) we = mem_we;
wire [3:0] #(LAUNCH_NS) waddr = mem_waddr;
wire [15:0] #(LAUNCH_NS) d = mem_d;
wire #(LAUNCH_NS) re = mem_re;
wire [3:0] #(LAUNCH_NS) raddr = mem_raddr;
