// Boadex wake-up sequencer

`timescale 1ns / 1ps

module boadex_seq #(
    parameter int CSA_RELEASE = 18,
    parameter int AMP_RELEASE = 28,
    parameter int UNMASK_AT = 33
) (
    input  logic clk,
    input  logic en,
    output logic rst_csa,
    output logic rst_amp,
    output logic unmask,
    output logic ready
);

    // Release of en passes two flops on the free-running clock, while its fall
    // resets everything at once.
    logic [1:0] sync;
    logic enabled;

    always_ff @(posedge clk or negedge en)
        if (!en) sync <= 2'b00;
        else sync <= {sync[0], 1'b1};

    assign enabled = sync[1];

    // gate the count clock
    logic run;
    logic gated_clk;

    assign run = enabled & ~ready;

    boadex_clock_gate gate (
        .clk(clk),
        .enable(run),
        .gated_clk(gated_clk)
    );

    // step through the wake-up
    localparam int WIDTH = $clog2(UNMASK_AT + 1);

    logic [WIDTH-1:0] count;

    always_ff @(posedge gated_clk or negedge enabled)
        if (!enabled) begin
            count <= '0;
            rst_csa <= 1'b1;
            rst_amp <= 1'b1;
            unmask <= 1'b0;
            ready <= 1'b0;
        end else begin
            count <= count + 1'b1;
            if (count == WIDTH'(CSA_RELEASE)) rst_csa <= 1'b0;
            if (count == WIDTH'(AMP_RELEASE)) rst_amp <= 1'b0;
            if (count == WIDTH'(UNMASK_AT)) unmask <= 1'b1;
            if (unmask) ready <= 1'b1;
        end

endmodule

module boadex_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 icg (
        .CLK(clk),
        .GATE(enable),
        .GCLK(gated_clk)
    );
`else
    logic latched;

    always_latch
        if (!clk) latched = enable;

    assign gated_clk = clk & latched;
`endif

endmodule
