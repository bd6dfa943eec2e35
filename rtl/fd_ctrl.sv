// fd_ctrl: serial delay-state and trim register of FaithfulDelay, on sg13g2_stdcell.
//
// Frame: eight bits, MSB first on rising SCLK: T2 T1 T0 D4 D3 D2 D1 D0, the word
// W = {T[2:0], D[4:0]} sent from bit 7 to bit 0. After eight edges sr[7:5] = T and
// sr[4:0] = D. D is the delay code; T is the amplitude-trim code (T0 0.5 dB, T1 1 dB,
// T2 2 dB). A controller that does not trim sends three zeros first.
// LE's rising edge loads the twelve outputs at once: L = D, X_i = D_i ^ D_(i+1) (the nine
// switch controls) and t = T (the attenuator's three controls). RST_N, asynchronous and
// active low, sets code 0 and trim 0 (L = 0, X = 0: all reference lanes; t = 0).
//
// Timing rules for the user (the datasheet repeats them):
// - SCLK up to 50 MHz.
// - LE rises at least one SCLK period after the last SCLK edge of a frame.
// - No SCLK rising edge for at least 10 ns after LE rises; otherwise L, X and t
//   could latch from different codes.
// - Daisy chain: SDO into the next channel's SDI, 8 bits a channel, the last
//   channel's word sent first. SDO moves on falling SCLK, half a period away
//   from the rising edge on which the next channel samples it.

`timescale 1ns/1ps

module fd_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] l,
    output logic [3:0] x,
    output logic [2:0] t
);

  logic [7:0] sr;     // shift register; after eight edges sr[7] holds the first bit (T2)
  logic [3:0] x_d;    // lane crossings decoded before the holding register

  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) sr <= 8'd0;
    else        sr <= {sr[6:0], sdi};

  // Re-timed on falling SCLK: the next channel samples on its rising edge,
  // so SDO holds for about half a period against clock skew between channels.
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) sdo <= 1'b0;
    else        sdo <= sr[7];

  assign x_d = sr[3:0] ^ sr[4:1];   // X_i = D_i ^ D_(i+1)

  // Holding register: all twelve outputs move on the one LE edge.
  always_ff @(posedge le or negedge rst_n)
    if (!rst_n) begin
      l <= 5'd0;
      x <= 4'd0;
      t <= 3'd0;
    end else begin
      l <= sr[4:0];
      x <= x_d;
      t <= sr[7:5];
    end

endmodule
