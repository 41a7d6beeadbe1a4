// Boadex logic testbench

`timescale 1ns / 1ps

module logic_tb;

    // sequencer against its reference
    logic clk = 1'b0;
    logic en = 1'bx;
    logic rst_csa, rst_amp, unmask, ready;
    logic ref_rst_csa, ref_rst_amp, ref_unmask, ref_ready;

    always #50 clk = ~clk;

    boadex_seq seq (
        .clk(clk), .en(en),
        .rst_csa(rst_csa), .rst_amp(rst_amp), .unmask(unmask), .ready(ready)
    );

    seq_reference seq_ref (
        .clk(clk), .en(en),
        .rst_csa(ref_rst_csa), .rst_amp(ref_rst_amp), .unmask(ref_unmask), .ready(ref_ready)
    );

    // held-channel latch against its reference
    logic [4:0] raw = 5'b10000;
    logic track = 1'b0;
    logic clear = 1'b1;
    logic latch_unmask = 1'b0;
    logic [2:0] held, ref_held;
    logic pdh_clear, ref_pdh_clear, ref_settled;

    boadex_held latch (
        .raw(raw), .track(track), .clear(clear), .unmask(latch_unmask),
        .held(held), .pdh_clear(pdh_clear)
    );

    held_reference latch_ref (
        .raw(raw), .track(track), .clear(clear), .unmask(latch_unmask),
        .held(ref_held), .pdh_clear(ref_pdh_clear), .settled(ref_settled)
    );

    int seed = 7;
    int failures = 0;
    int checks = 0;
    int cases = 0;
    bit seq_checking = 1'b0;
    realtime en_change_ns = -1.0e9;

    function automatic int pick(int low, int high);
        return low + ({$random(seed)} % (high - low + 1));
    endfunction

    // Keep en edges at least 3 ns from a rising clock edge, where the
    // synchroniser's outcome is a matter of metastability, not of logic.
    function automatic realtime phase_ns();
        return pick(3000, 97000) / 1000.0;
    endfunction

    task automatic fail(string what);
        failures++;
        if (failures <= 20) $display("logic_tb: FAIL %s at %0.3f ns", what, $realtime);
    endtask

    // compare the sequencer outputs
    task automatic compare_seq(string where);
        checks++;
        if ({rst_csa, rst_amp, unmask, ready} !== {ref_rst_csa, ref_rst_amp, ref_unmask, ref_ready})
            fail($sformatf("sequencer (%s): rst_csa rst_amp unmask ready %b%b%b%b, expected %b%b%b%b",
                where, rst_csa, rst_amp, unmask, ready,
                ref_rst_csa, ref_rst_amp, ref_unmask, ref_ready));
    endtask

    always @(negedge clk)
        if (seq_checking && $realtime - en_change_ns >= 5.0) compare_seq("clock");

    always @(en) begin
        en_change_ns = $realtime;
        if (seq_checking) #5 compare_seq("en");
    end

    // compare the latch outputs
    task automatic compare_latch(string where);
        checks++;
        if (pdh_clear !== ref_pdh_clear)
            fail($sformatf("latch (%s): pdh_clear %b, expected %b", where, pdh_clear, ref_pdh_clear));
        if (ref_settled && held !== ref_held)
            fail($sformatf("latch (%s): held %0d, expected %0d, with raw %b track %b clear %b unmask %b",
                where, held, ref_held, raw, track, clear, latch_unmask));
    endtask

    // apply one latch input state and check it once settled
    task automatic latch_step(string where, logic [4:0] next_raw, logic next_track,
                              logic next_clear, logic next_unmask, int hold_ns);
        raw = next_raw;
        track = next_track;
        clear = next_clear;
        latch_unmask = next_unmask;
        #5 compare_latch(where);
        #(hold_ns - 5);
    endtask

    // one event on a channel, from the dummy's win to the dummy's win again
    task automatic latch_event(int channel, int change_to, bit gap, bit clear_first);
        logic [4:0] first, second;
        first = 5'b1 << channel;
        second = 5'b1 << change_to;
        cases++;
        if (clear_first) begin
            latch_step("clear", 5'b10000, 1'b0, 1'b1, 1'b1, pick(50, 200));
            latch_step("hold to dummy", 5'b10000, 1'b1, 1'b0, 1'b1, pick(20, 80));
            latch_step("rest", 5'b10000, 1'b0, 1'b0, 1'b1, pick(20, 80));
        end

        // onset overlaps the dummy's flag
        latch_step("onset overlap", first | 5'b10000, pick(0, 1), 1'b0, 1'b1, pick(6, 10));
        latch_step("onset", first, 1'b1, 1'b0, 1'b1, pick(20, 200));

        // change of winner while the hold charges
        if (change_to != channel) begin
            if (gap) latch_step("winner gap", 5'b00000, 1'b1, 1'b0, 1'b1, pick(6, 10));
            else latch_step("winner overlap", first | second, 1'b1, 1'b0, 1'b1, pick(6, 10));
            latch_step("new winner", second, 1'b1, 1'b0, 1'b1, pick(20, 200));
        end

        // hold stops, then the flags fall back to the dummy
        latch_step("hold", second, 1'b0, 1'b0, 1'b1, pick(20, 200));
        latch_step("decay overlap", second | 5'b10000, 1'b0, 1'b0, 1'b1, pick(6, 10));
        latch_step("decay", 5'b10000, 1'b0, 1'b0, 1'b1, pick(50, 200));

        // a later pulse on another channel while the hold keeps its peak
        latch_step("later pulse", 5'b1 << ((channel + 1) % 4), 1'b0, 1'b0, 1'b1, pick(50, 200));
        latch_step("later decay", 5'b10000, 1'b0, 1'b0, 1'b1, pick(50, 200));
    endtask

    initial begin
        // sequencer: en falling at random clock phases
        $display("logic_tb: sequencer, en falling at random phases");
        #1 en = 1'b0;
        repeat (3) @(posedge clk);
        seq_checking = 1'b1;
        for (int i = 0; i < 40; i++) begin
            @(posedge clk);
            #(phase_ns()) en = 1'b1;
            repeat (pick(1, 46)) @(posedge clk);
            #(phase_ns()) en = 1'b0;
            cases++;
            repeat (pick(1, 4)) @(posedge clk);
        end

        // sequencer: 20 ns low pulses after every clock edge of the wake-up
        $display("logic_tb: sequencer, 20 ns en pulses at each count step");
        for (int step = 0; step <= 40; step++) begin
            realtime start;
            #(phase_ns()) en = 1'b0;
            repeat (2) @(posedge clk);
            #(pick(3000, 20000) / 1000.0) en = 1'b1;
            repeat (step) @(posedge clk);
            start = pick(0, 1) ? pick(84000, 97000) / 1000.0 : pick(3000, 76000) / 1000.0;
            if (step == 0) start = 40.0;
            else #(start);
            if (step == 0) #20;
            en = 1'b0;
            #20 en = 1'b1;
            cases++;
            repeat (45) @(posedge clk);
        end
        #1 seq_checking = 1'b0;

        // latch: directed events
        $display("logic_tb: held-channel latch, directed events");
        latch_step("power-up", 5'b10000, 1'b0, 1'b1, 1'b0, 100);
        latch_step("unmask", 5'b10000, 1'b0, 1'b0, 1'b1, 100);
        for (int channel = 0; channel < 4; channel++)
            for (int change_to = 0; change_to < 4; change_to++)
                for (int gap = 0; gap < 2; gap++)
                    latch_event(channel, change_to, gap, 1'b1);

        // latch: events without a clear between them, and masking
        $display("logic_tb: held-channel latch, random events and masking");
        for (int i = 0; i < 60; i++) begin
            latch_event(pick(0, 3), pick(0, 3), pick(0, 1), pick(0, 3) == 0);
            if (pick(0, 4) == 0) begin
                cases++;
                latch_step("mask", raw, pick(0, 1), pick(0, 1), 1'b0, pick(20, 100));
                latch_step("masked pulse", 5'b1 << pick(0, 3), 1'b1, 1'b0, 1'b0, pick(20, 100));
                latch_step("unmask", 5'b10000, 1'b0, 1'b0, 1'b1, pick(20, 100));
            end
        end

        // Walk the latch inputs at random, one at a time. The dummy's flag
        // never rises while the hold charges, since the dummy cannot win over
        // a rising channel.
        $display("logic_tb: held-channel latch, random walk of its inputs");
        for (int i = 0; i < 3000; i++) begin
            logic [4:0] next_raw;
            logic next_track, next_clear, next_unmask;
            int choice;
            next_raw = raw;
            next_track = track;
            next_clear = clear;
            next_unmask = latch_unmask;
            choice = pick(0, 19);
            if (choice < 14) next_raw[pick(0, 4)] ^= 1'b1;
            else if (choice < 18) next_track = ~track;
            else if (choice < 19) next_clear = ~clear;
            else next_unmask = ~latch_unmask;
            if (next_track && next_raw[4] && !raw[4]) next_raw[4] = 1'b0;
            latch_step("random", next_raw, next_track, next_clear, next_unmask, pick(6, 30));
        end
        cases++;

        $display("cases = %0d", cases);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
