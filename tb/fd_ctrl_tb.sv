// fd_ctrl_tb: self-checking bench of fd_ctrl against a reference model.
//
// The frame is the datasheet's: eight bits MSB first, T2 T1 T0 D4 D3 D2 D1 D0, the word
// W = {T, D} from bit 7 to bit 0. The model holds each channel's last eight bits as such a
// word and expects L = W[4:0], X_i = D_i ^ D_(i+1) and t = W[7:5] after LE.
// Two channels in a daisy chain: ch1 takes SDI from the bench, ch2 takes SDO
// of ch1. ch1 is the channel under test in the single-channel cases; ch2
// follows with its own model and is checked too. ch2's SCLK is ch1's shifted
// by `skew` (0 except in the chain cases). SCLK is 50 MHz (20 ns period).
// A case is one check: a channel's outputs (L, X and t together) against the model at one
// moment, or one monitor (outputs move only on their edges) over the whole run.
// L, X and t are checked T_LX (2 ns, the datasheet's tLX, flow/fd_ctrl.sdc's LE-to-output
// limit) after LE rises, and the outputs T_LX after RST_N falls while LE is high, so the
// bench holds for the routed netlist with its delays (benches/gate_level.sh) as for the
// RTL. T_MOVE is how long after LE's rising edge L, X and t may still move: 0 for the RTL,
// which moves them on the edge; the gate-level bench sets it to T_LX with -P.
// Prints a line per failure, then "failures = N" and "cases = M".

`timescale 1ns/1ps

module fd_ctrl_tb;

  localparam int SEED_INIT = 20250611;   // fixed seed for the random frames
  localparam realtime T_LX = 2.0;        // LE rising to L, X and t checked, ns (tLX)
  parameter  real T_MOVE   = 0.0;        // L, X and t may move until LE's edge + T_MOVE, ns

  logic       sclk1 = 1'b0, sclk2 = 1'b0, sdi = 1'b0, le = 1'b0, rst_n = 1'b1;
  logic       sdo1, sdo2;
  logic [4:0] l1, l2;
  logic [3:0] x1, x2;
  logic [2:0] t1, t2;

  fd_ctrl ch1 (.sclk(sclk1), .sdi(sdi),  .le(le), .rst_n(rst_n), .sdo(sdo1), .l(l1), .x(x1),
               .t(t1));
  fd_ctrl ch2 (.sclk(sclk2), .sdi(sdo1), .le(le), .rst_n(rst_n), .sdo(sdo2), .l(l2), .x(x2),
               .t(t2));

  int  failures = 0;
  int  cases    = 0;
  int  seed     = SEED_INIT;
  real skew     = 0.0;   // ch2's SCLK edge minus ch1's, ns

  // ---------------------------------------------------------------- model
  // Shift registers and held words {T, D} of both channels, moved per transaction.
  logic [7:0] m_sr1 = 8'd0, m_sr2 = 8'd0, m_word1 = 8'd0, m_word2 = 8'd0;

  function automatic logic [3:0] decode(input logic [4:0] d);
    logic [3:0] xd;
    for (int i = 0; i < 4; i++) xd[i] = d[i] ^ d[i+1];   // X_i = D_i ^ D_(i+1)
    return xd;
  endfunction

  function automatic void model_shift(input logic b);
    m_sr2 = {m_sr2[6:0], m_sr1[7]};   // ch2 gets what ch1 shifts out
    m_sr1 = {m_sr1[6:0], b};
  endfunction

  function automatic void model_load();
    if (rst_n) begin
      m_word1 = m_sr1;
      m_word2 = m_sr2;
    end
  endfunction

  function automatic void model_reset();
    m_sr1 = 8'd0; m_sr2 = 8'd0; m_word1 = 8'd0; m_word2 = 8'd0;
  endfunction

  // ---------------------------------------------------------------- checks
  // One case: L = D, X = decode(D) and t = T of the held word W = {T, D}.
  task automatic check_ch(input string what, input int ch, input logic [4:0] l,
                          input logic [3:0] x, input logic [2:0] t, input logic [7:0] w);
    cases++;
    if (l !== w[4:0] || x !== decode(w[4:0]) || t !== w[7:5]) begin
      failures++;
      $display("FAIL %s: ch%0d L=%b X=%b T=%b, expected L=%b X=%b T=%b (t=%0.3f ns)",
               what, ch, l, x, t, w[4:0], decode(w[4:0]), w[7:5], $realtime);
    end
  endtask

  task automatic check(input string what);
    check_ch(what, 1, l1, x1, t1, m_word1);
    check_ch(what, 2, l2, x2, t2, m_word2);
  endtask

  task automatic check_sdo_low(input string what);
    cases++;
    if (sdo1 !== 1'b0 || sdo2 !== 1'b0) begin
      failures++;
      $display("FAIL %s: SDO ch1=%b ch2=%b, expected 0", what, sdo1, sdo2);
    end
  endtask

  // Monitors: L, X and t move only on LE's rising edge or in reset; SDO moves
  // only on falling SCLK or in reset. Each is one case per channel at the end.
  realtime t_le = -1.0;
  int      bad_out1 = 0, bad_out2 = 0, bad_sdo1 = 0, bad_sdo2 = 0;
  realtime t_bad_out1, t_bad_out2, t_bad_sdo1, t_bad_sdo2;

  always @(posedge le) t_le = $realtime;

  always @(l1 or x1 or t1)
    if (rst_n !== 1'b0 && $realtime - t_le > T_MOVE) begin
      if (bad_out1 == 0) t_bad_out1 = $realtime;
      bad_out1++;
    end
  always @(l2 or x2 or t2)
    if (rst_n !== 1'b0 && $realtime - t_le > T_MOVE) begin
      if (bad_out2 == 0) t_bad_out2 = $realtime;
      bad_out2++;
    end
  always @(sdo1)
    if (rst_n !== 1'b0 && sclk1 !== 1'b0) begin
      if (bad_sdo1 == 0) t_bad_sdo1 = $realtime;
      bad_sdo1++;
    end
  always @(sdo2)
    if (rst_n !== 1'b0 && sclk2 !== 1'b0) begin
      if (bad_sdo2 == 0) t_bad_sdo2 = $realtime;
      bad_sdo2++;
    end

  task automatic monitor_case(input string what, input int n, input realtime t);
    cases++;
    if (n != 0) begin
      failures++;
      $display("FAIL %s: %0d times, first at t=%0.3f ns", what, n, t);
    end
  endtask

  // ---------------------------------------------------------------- stimulus
  // One SCLK period: SDI set at t0, ch1 rises at t0+5 ns and falls at t0+15 ns,
  // ch2 the same shifted by skew. With le_mid, LE pulses 7 ns after ch1's rising
  // edge (13 ns before the next one) and the outputs are checked T_LX later.
  task automatic clock_bit(input logic b, input bit le_mid = 0);
    sdi = b;
    model_shift(b);
    fork
      begin #5.0 sclk1 = 1'b1; #10.0 sclk1 = 1'b0; end
      begin #(5.0 + skew) sclk2 = 1'b1; #10.0 sclk2 = 1'b0; end
      if (le_mid) begin
        #12.0 le = 1'b1; model_load();
        #(T_LX) check("LE while shifting");
        #(4.0 - T_LX) le = 1'b0;
      end
      #20.0;
    join
  endtask

  // n bits of word, MSB first.
  task automatic send(input logic [31:0] word, input int n);
    for (int i = n - 1; i >= 0; i--) clock_bit(word[i]);
  endtask

  // LE pulse one SCLK period after the frame's last edge, checked T_LX later.
  task automatic latch(input string what);
    #20.0 le = 1'b1; model_load();
    #(T_LX) check(what);
    #(20.0 - T_LX) le = 1'b0;
    #20.0;
  endtask

  // One whole frame: the word W = {T, D}, eight bits, then LE.
  task automatic load_word(input logic [7:0] w, input string what);
    send(w, 8);
    check({what, ", before LE"});   // nothing moves without LE
    latch(what);
  endtask

  // ---------------------------------------------------------------- cases
  int unsigned r;
  logic [7:0]  c;
  int          n;
  string       s;

  // A frame's worth of bench time is 160 ns; this bound is far above the
  // bench's own length, so reaching it means the bench hung.
  initial begin
    #1ms;
    $fatal(1, "fd_ctrl_tb: bench did not complete");
  end

  initial begin
    // Power-up reset (rst_n starts high so that its fall is an edge).
    #1.0 rst_n = 1'b0; model_reset();
    #5.0 check("reset at power-up"); check_sdo_low("reset at power-up");
    #5.0 rst_n = 1'b1;
    #20.0;

    // Every delay code 0..31, L and X each, as a controller that does not trim sends it
    // (three zeros first): t = 0.
    for (int k = 0; k < 32; k++) load_word({3'b000, k[4:0]}, $sformatf("code %0d", k));

    // One trim bit at a time. D4 is 0 and the delay code's bits alternate, so a trim bit
    // swapped with another trim bit, or with a delay bit, or a frame read one bit off,
    // shows in t or in L.
    load_word({3'b001, 5'b01010}, "trim T0 (T = 001), code 10");
    load_word({3'b010, 5'b00101}, "trim T1 (T = 010), code 5");
    load_word({3'b100, 5'b01011}, "trim T2 (T = 100), code 11");

    // Every trim code, each with another delay code.
    for (int k = 0; k < 8; k++)
      load_word({k[2:0], 5'(31 - 3 * k)}, $sformatf("trim %0d, code %0d", k, 31 - 3 * k));

    // Random words {T, D}: trims held with delay codes, and each frame's "before LE" check
    // sees the old word held while the new one is shifted in.
    for (int k = 0; k < 32; k++) begin
      r = $random(seed);
      load_word(r[7:0], $sformatf("random word, trim %0d, code %0d", r[7:5], r[4:0]));
    end

    // Short frames: fewer than 8 bits; the register keeps older bits (a 5-bit frame of
    // D alone leaves T as the older bits it shifts up).
    for (n = 1; n <= 7; n++)
      for (int k = 0; k < 4; k++) begin
        r = $random(seed);
        load_word(r[7:0], "short frame, preload");
        r = $random(seed);
        send(r, n);
        latch($sformatf("short frame of %0d bits", n));
      end

    // Long frames: more than 8 bits; the last eight count.
    for (n = 9; n <= 16; n++)
      for (int k = 0; k < 2; k++) begin
        r = $random(seed);
        send(r, n);
        latch($sformatf("long frame of %0d bits", n));
      end

    // LE pulsed while shifting, after bit k of an 8-bit frame: loads what the
    // register holds then; the frame's end is loaded by the next LE.
    for (int k = 1; k <= 8; k++) begin
      r = $random(seed);
      c = r[7:0] ^ 8'b10101010;
      for (int i = 7; i >= 0; i--) clock_bit(c[i], (7 - i) == k - 1);
      latch($sformatf("end of frame after LE at bit %0d", k));
    end

    // LE held high while shifting a new word: no further load.
    load_word({3'b101, 5'd21}, "trim 5, code 21 before LE held high");
    #20.0 le = 1'b1; model_load();
    #(T_LX) check("LE rise, trim 5, code 21");
    #(20.0 - T_LX) send({3'b010, 5'd10}, 8);
    check("trim 2, code 10 shifted while LE high");
    le = 1'b0;
    latch("trim 2, code 10 after LE held high");

    // Asynchronous reset in the middle of a frame, SCLK low and SCLK high; the word held
    // before has every trim bit set, so the reset's trim 0 shows.
    load_word({3'b111, 5'd31}, "trim 7, code 31 before reset mid-frame");
    send(5'b101, 3);
    fork
      clock_bit(1'b1);
      begin #2.7 rst_n = 1'b0; model_reset(); end   // before the rising edge
    join
    check("reset mid-frame, SCLK low"); check_sdo_low("reset mid-frame, SCLK low");
    #7.3 rst_n = 1'b1;
    send(5'b11, 2);                      // register was cleared: 00000011
    latch("2 bits after reset mid-frame");

    load_word({3'b110, 5'd26}, "trim 6, code 26 before reset mid-frame");
    send(5'b01, 2);
    fork
      clock_bit(1'b1);
      begin #9.1 rst_n = 1'b0; model_reset(); #4.6 rst_n = 1'b1; end   // SCLK high
    join
    check("reset mid-frame, SCLK high"); check_sdo_low("reset mid-frame, SCLK high");
    send(5'b1, 1);
    latch("1 bit after reset mid-frame");

    // Reset to trim 0: a word with every trim bit set and code 0, then a reset between
    // frames; only t tells the held word from code 0.
    load_word({3'b111, 5'd0}, "trim 7, code 0 before reset");
    #5.0  rst_n = 1'b0; model_reset();
    #(T_LX) check("reset to trim 0"); check_sdo_low("reset to trim 0");
    #(8.0 - T_LX) rst_n = 1'b1;
    #20.0;

    // Asynchronous reset while LE is high, and LE rising during reset.
    load_word({3'b011, 5'd19}, "trim 3, code 19 before reset with LE high");
    #20.0 le = 1'b1; model_load();
    #5.0  check("LE high, trim 3, code 19");
    #3.3  rst_n = 1'b0; model_reset();
    #(T_LX) check("reset while LE high"); check_sdo_low("reset while LE high");
    #(7.0 - T_LX) rst_n = 1'b1;          // released with LE still high
    #5.0  check("reset released while LE high");
    #20.0 le = 1'b0;
    send({3'b100, 5'd13}, 8);
    #20.0 rst_n = 1'b0; model_reset();
    #5.0  le = 1'b1; model_load();       // LE rises during reset: no load
    #1.0  check("LE rise during reset");
    #5.0  rst_n = 1'b1;
    #5.0  check("reset released, LE high");
    #10.0 le = 1'b0;
    #20.0;
    load_word({3'b100, 5'd13}, "trim 4, code 13 after reset");

    // Two-channel daisy chain, ch2's SCLK skewed by -2..+2 ns: the last
    // channel's word goes first, 8 bits a channel, each with its own trim.
    for (int sk = -2; sk <= 2; sk++) begin
      logic [7:0] w1, w2;
      skew = sk;
      for (int p = 0; p < 2; p++) begin
        w1 = (p == 0) ? {3'b101, 5'd21} : {3'b010, 5'd10};
        w2 = (p == 0) ? {3'b010, 5'd10} : {3'b101, 5'd21};
        w1 = w1 ^ {3'(sk + 2), 5'(sk + 2)};              // a different pair at each skew
        w2 = w2 ^ {3'(2 * sk + 5), 5'(3 * (sk + 2))};
        send({w2, w1}, 16);
        s = $sformatf("chain, skew %0d ns, ch1 trim %0d code %0d, ch2 trim %0d code %0d",
                      sk, w1[7:5], w1[4:0], w2[7:5], w2[4:0]);
        if (m_sr1 !== w1 || m_sr2 !== w2) $fatal(1, "fd_ctrl_tb: model broken in %s", s);
        latch(s);
      end
    end
    skew = 0.0;

    monitor_case("ch1 L/X/t moved without LE or reset", bad_out1, t_bad_out1);
    monitor_case("ch2 L/X/t moved without LE or reset", bad_out2, t_bad_out2);
    monitor_case("ch1 SDO moved on rising SCLK", bad_sdo1, t_bad_sdo1);
    monitor_case("ch2 SDO moved on rising SCLK", bad_sdo2, t_bad_sdo2);

    if (cases == 0) $fatal(1, "fd_ctrl_tb: no case ran");
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
