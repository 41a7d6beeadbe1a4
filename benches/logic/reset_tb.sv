// Boadex logic reset test

`timescale 1ns / 1ps

module reset_tb;

    // Every input and every state starts unknown. The host then holds en low
    // with clear at the level that +clear gives, while the analog flags stay
    // unknown until the macro has woken up.
    logic clk = 1'b0;
    logic en = 1'bx;
    logic clear = 1'bx;
    logic track = 1'bx;
    logic [4:0] raw = 5'bx;
    logic rst_csa, rst_amp, unmask, ready;
    logic [2:0] held;
    logic pdh_clear;
    int clear_level;
    int unknowns = 0;
    int checks = 0;

    always #50 clk = ~clk;

    boadex_seq seq (
        .clk(clk), .en(en),
        .rst_csa(rst_csa), .rst_amp(rst_amp), .unmask(unmask), .ready(ready)
    );

    boadex_held latch (
        .raw(raw), .track(track), .clear(clear), .unmask(unmask),
        .held(held), .pdh_clear(pdh_clear)
    );

    // count unknown output bits
    task automatic check(string where);
        logic [7:0] outputs;
        outputs = {rst_csa, rst_amp, unmask, ready, held, pdh_clear};
        checks++;
        for (int k = 0; k < 8; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) unknowns++;
        if ($isunknown(outputs))
            $display("reset_tb: unknown output at %0.3f ns (%s): rst_csa rst_amp unmask ready %b%b%b%b held %b pdh_clear %b",
                $realtime, where, rst_csa, rst_amp, unmask, ready, held, pdh_clear);
    endtask

    always @(negedge clk) if (checks > 0) check("clock");

    initial begin
        if (!$value$plusargs("clear=%d", clear_level)) begin
            $display("reset_tb: no +clear level given");
            $fatal(1);
        end
        $display("reset_tb: reset with clear %0d", clear_level);

        // assert the reset as the host does
        #13 en = 1'b0;
        #5 clear = clear_level[0];
        #5 check("reset");
        repeat (5) @(posedge clk);

        // toggle clear while powered down
        #20 clear = ~clear;
        #5 check("clear toggled");
        repeat (3) @(posedge clk);
        #20 clear = 1'b0;

        // wake up at rest and run past ready
        raw = 5'b10000;
        track = 1'b0;
        #30 en = 1'b1;
        repeat (45) @(posedge clk);

        // power down with clear low and wake up again
        #30 en = 1'b0;
        #5 check("power-down");
        repeat (5) @(posedge clk);
        #30 en = 1'b1;
        repeat (45) @(posedge clk);

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
