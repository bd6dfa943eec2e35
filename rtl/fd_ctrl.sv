// fd_ctrl: serial delay-state register of FaithfulDelay, on sg13g2_stdcell.
//
// Five bits enter MSB first on rising SCLK. LE's rising edge loads the nine
// switch controls at once: L = D and X_i = D_i ^ D_(i+1). RST_N, asynchronous
// and active low, sets code 0 (L = 0, X = 0: all reference lanes).
//
// Timing rules for the user (the datasheet repeats them):
// - SCLK up to 50 MHz.
// - LE rises at least one SCLK period after the last SCLK edge of a frame.
// - No SCLK rising edge for at least 10 ns after LE rises; otherwise L and X
//   could latch from different codes.
// - Daisy chain: SDO into the next channel's SDI, 5 bits a channel, the last
//   channel's code sent first. SDO moves on falling SCLK, half a period away
//   from the rising edge on which the next channel samples it.

`timescale 1ns/1ps

module fd_ctrl (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] l,
    output logic [3:0] x
);

  logic [4:0] sr;     // shift register; after five edges sr[4] holds the first bit
  logic [3:0] x_d;    // lane crossings decoded before the holding register

  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) sr <= 5'd0;
    else        sr <= {sr[3:0], sdi};

  // Re-timed on falling SCLK: the next channel samples on its rising edge,
  // so SDO holds for about half a period against clock skew between channels.
  always_ff @(negedge sclk or negedge rst_n)
    if (!rst_n) sdo <= 1'b0;
    else        sdo <= sr[4];

  assign x_d = sr[3:0] ^ sr[4:1];   // X_i = D_i ^ D_(i+1)

  // Holding register: all nine outputs move on the one LE edge.
  always_ff @(posedge le or negedge rst_n)
    if (!rst_n) begin
      l <= 5'd0;
      x <= 4'd0;
    end else begin
      l <= sr;
      x <= x_d;
    end

endmodule
