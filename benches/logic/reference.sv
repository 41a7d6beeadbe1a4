// Boadex logic reference models

`timescale 1ns / 1ps

// Wake-up sequencer as the host sees it. en low resets at once. After en
// rises, the CSA restore opens on the first clock edge more than 2.0 us
// later, the amplifier restore after 3.0 us, the hits unmask after 3.5 us and
// ready follows one clock after the unmask.
module seq_reference #(
    parameter realtime CSA_AFTER_NS = 2000.0,
    parameter realtime AMP_AFTER_NS = 3000.0,
    parameter realtime UNMASK_AFTER_NS = 3500.0
) (
    input  logic clk,
    input  logic en,
    output logic rst_csa,
    output logic rst_amp,
    output logic unmask,
    output logic ready
);

    realtime rise_ns;

    // reset at once on en low
    always @(en)
        if (en !== 1'b1) begin
            rst_csa = 1'b1;
            rst_amp = 1'b1;
            unmask = 1'b0;
            ready = 1'b0;
        end else begin
            rise_ns = $realtime;
        end

    // release in order after the rise
    always @(posedge clk)
        if (en === 1'b1) begin
            if (unmask) ready <= 1'b1;
            if ($realtime - rise_ns > CSA_AFTER_NS) rst_csa <= 1'b0;
            if ($realtime - rise_ns > AMP_AFTER_NS) rst_amp <= 1'b0;
            if ($realtime - rise_ns > UNMASK_AFTER_NS) unmask <= 1'b1;
        end

endmodule

// Held-channel code. It is 4 while clear is high or unmask is low. While
// track is high it follows a single channel flag, and it keeps its code while
// track is low, while no channel flag is high and while the dummy flag is
// high. Two channel flags at once leave the code open (settled is low) until
// a single flag or the force decides it again.
module held_reference (
    input  logic [4:0] raw,
    input  logic       track,
    input  logic       clear,
    input  logic       unmask,
    output logic [2:0] held,
    output logic       pdh_clear,
    output logic       settled
);

    int channels;

    initial begin
        held = 3'd4;
        settled = 1'b0;
    end

    assign pdh_clear = clear | ~unmask;

    always @(raw or track or clear or unmask) begin
        channels = raw[0] + raw[1] + raw[2] + raw[3];
        if (clear || !unmask) begin
            held = 3'd4;
            settled = 1'b1;
        end else if (track && !raw[4] && channels == 1) begin
            for (int k = 0; k < 4; k++)
                if (raw[k]) held = 3'(k);
            settled = 1'b1;
        end else if (track && !raw[4] && channels > 1) begin
            settled = 1'b0;
        end
    end

endmodule
