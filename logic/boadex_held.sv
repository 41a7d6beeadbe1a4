// Boadex held-channel latch

`timescale 1ns / 1ps

module boadex_held (
    input  logic [4:0] raw,
    input  logic       track,
    input  logic       clear,
    input  logic       unmask,
    output logic [2:0] held,
    output logic       pdh_clear
);

    localparam logic [2:0] DUMMY = 3'd4;

    // clear the hold and the code together
    logic force_dummy;

    assign force_dummy = clear | ~unmask;
    assign pdh_clear = force_dummy;

    // Encode the winner. Two flags overlap for a few ns at a change of winner
    // and mix their codes, but the latch keeps the code that stands when track
    // falls, once the hold has stopped charging on a single winner.
    logic [2:0] code;

    assign code = {raw[4], raw[2] | raw[3], raw[1] | raw[3]};

    // Open the latch while the hold charges on a channel. The dummy wins with
    // track high only while the hold rises to the dummy level after a clear,
    // when the code is 4 already, so the latch stays shut at rest and a flag
    // overlap at the start of an event is never stored. At a change of winner
    // every flag can be low for a few ns, which would read as channel 0, so
    // the latch also stays shut while no channel flag is high. It shuts one
    // gate delay after the last flag falls, so held can read 0 for that long
    // while the hold still charges, and the next flag writes the code again.
    // Resetting a bit only on a flag without it would remove that glitch, but
    // two overlapping flags would then set and reset the same bit, and the
    // pair would be left undecided if track fell during the overlap.
    logic open_code;

`ifdef SYNTHESIS
    // Hold each bit in a pair of cross-coupled kit gates, set and reset through
    // the open latch. While it is shut no input reaches the pair, and shutting
    // it only lowers a set or reset input, so nothing races the stored code.
    // A kit D latch lost its code in the macro's transient runs whenever a time
    // step straddled an edge of its data or gate.
    logic [1:0] code_n;
    logic [2:0] held_n;
    logic no_channel;

    sky130_fd_sc_hd__nor4_1 gate_none (
        .A(raw[0]),
        .B(raw[1]),
        .C(raw[2]),
        .D(raw[3]),
        .Y(no_channel)
    );

    sky130_fd_sc_hd__nor4b_1 gate_open (
        .A(raw[4]),
        .B(force_dummy),
        .C(no_channel),
        .D_N(track),
        .Y(open_code)
    );

    assign code_n = ~code[1:0];

    // set on the code bit, reset on its complement or the force
    for (genvar k = 0; k < 2; k++) begin : code_bit
        sky130_fd_sc_hd__a21oi_1 set_side (
            .A1(open_code),
            .A2(code[k]),
            .B1(held[k]),
            .Y(held_n[k])
        );
        sky130_fd_sc_hd__a211oi_1 reset_side (
            .A1(open_code),
            .A2(code_n[k]),
            .B1(force_dummy),
            .C1(held_n[k]),
            .Y(held[k])
        );
    end

    // set the dummy bit on the force, reset it on any channel
    sky130_fd_sc_hd__nor2_1 dummy_set (
        .A(force_dummy),
        .B(held[2]),
        .Y(held_n[2])
    );
    sky130_fd_sc_hd__nor2_1 dummy_reset (
        .A(open_code),
        .B(held_n[2]),
        .Y(held[2])
    );
`else
    assign open_code = track & (|raw[3:0]) & ~raw[4] & ~force_dummy;

    always_latch
        if (force_dummy) held = DUMMY;
        else if (open_code) held = code;
`endif

endmodule
