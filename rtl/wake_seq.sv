// wake_seq: ROUBIQ's wake-up sequencer.
// READY rises COUNT cycles of clk after the two-flop synchroniser has seen both the
// power-down pin (pd) and the microcontroller's power-on reset (por) low. Either input
// high clears the synchroniser, the count and READY's flop at once (asynchronously),
// and READY is gated by both, so it is low from the first instant that por or pd is
// high, whatever state the flops powered up in. With a 10 MHz clk and COUNT = 100,
// READY rises 10.1 to 10.2 us after the later of the two releases.
`timescale 1ns / 1ps
module wake_seq #(
    parameter int unsigned COUNT = 100
) (
    input  logic clk,
    input  logic por,    // power-on reset, high until VDD and clk are good
    input  logic pd,     // ROUBIQ power-down pin, high = off
    output logic ready
);
    localparam int unsigned W = $clog2(COUNT + 1);

    logic         clr;
    logic [1:0]   sync;      // sync[1] is the synchronised "held off" level
    logic [W-1:0] cnt;
    logic         ready_q;

    assign clr = por | pd;
    // A level that is high from power-up gives the flops' asynchronous clear no edge in
    // simulation; the gate below keeps READY low for as long as por or pd is high.
    assign ready = ready_q & ~clr;

    always_ff @(posedge clk or posedge clr) begin
        if (clr) begin
            sync  <= 2'b11;
            cnt   <= '0;
            ready_q <= 1'b0;
        end else begin
            sync <= {sync[0], 1'b0};
            if (!sync[1]) begin
                if (cnt != W'(COUNT - 1)) cnt <= cnt + 1'b1;
                ready_q <= (cnt == W'(COUNT - 1));
            end
        end
    end
endmodule
