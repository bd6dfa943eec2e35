// fd_ctrl_tb: self-checking bench of fd_ctrl against a reference model.
//
// Two channels in a daisy chain: ch1 takes SDI from the bench, ch2 takes SDO
// of ch1. ch1 is the channel under test in the single-channel cases; ch2
// follows with its own model and is checked too. ch2's SCLK is ch1's shifted
// by `skew` (0 except in the chain cases). SCLK is 50 MHz (20 ns period).
// A case is one check: a channel's outputs against the model at one moment,
// or one monitor (outputs move only on their edges) over the whole run.
// L and X are checked T_LX (2 ns, the datasheet's tLX, flow/fd_ctrl.sdc's LE-to-output
// limit) after LE rises, and the outputs T_LX after RST_N falls while LE is high, so the
// bench holds for the routed netlist with its delays (benches/gate_level.sh) as for the
// RTL. T_MOVE is how long after LE's rising edge L and X may still move: 0 for the RTL,
// which moves them on the edge; the gate-level bench sets it to T_LX with -P.
// Prints a line per failure, then "failures = N" and "cases = M".

`timescale 1ns/1ps

module fd_ctrl_tb;

  localparam int SEED_INIT = 20250611;   // fixed seed for the random frames
  localparam realtime T_LX = 2.0;        // LE rising to L and X checked, ns (tLX)
  parameter  real T_MOVE   = 0.0;        // L and X may move until LE's edge + T_MOVE, ns

  logic       sclk1 = 1'b0, sclk2 = 1'b0, sdi = 1'b0, le = 1'b0, rst_n = 1'b1;
  logic       sdo1, sdo2;
  logic [4:0] l1, l2;
  logic [3:0] x1, x2;

  fd_ctrl ch1 (.sclk(sclk1), .sdi(sdi),  .le(le), .rst_n(rst_n), .sdo(sdo1), .l(l1), .x(x1));
  fd_ctrl ch2 (.sclk(sclk2), .sdi(sdo1), .le(le), .rst_n(rst_n), .sdo(sdo2), .l(l2), .x(x2));

  int  failures = 0;
  int  cases    = 0;
  int  seed     = SEED_INIT;
  real skew     = 0.0;   // ch2's SCLK edge minus ch1's, ns

  // ---------------------------------------------------------------- model
  // Shift registers and held codes of both channels, moved per transaction.
  logic [4:0] m_sr1 = 5'd0, m_sr2 = 5'd0, m_code1 = 5'd0, m_code2 = 5'd0;

  function automatic logic [3:0] decode(input logic [4:0] d);
    logic [3:0] xd;
    for (int i = 0; i < 4; i++) xd[i] = d[i] ^ d[i+1];   // X_i = D_i ^ D_(i+1)
    return xd;
  endfunction

  function automatic void model_shift(input logic b);
    m_sr2 = {m_sr2[3:0], m_sr1[4]};   // ch2 gets what ch1 shifts out
    m_sr1 = {m_sr1[3:0], b};
  endfunction

  function automatic void model_load();
    if (rst_n) begin
      m_code1 = m_sr1;
      m_code2 = m_sr2;
    end
  endfunction

  function automatic void model_reset();
    m_sr1 = 5'd0; m_sr2 = 5'd0; m_code1 = 5'd0; m_code2 = 5'd0;
  endfunction

  // ---------------------------------------------------------------- checks
  task automatic check_ch(input string what, input int ch, input logic [4:0] l,
                          input logic [3:0] x, input logic [4:0] code);
    cases++;
    if (l !== code || x !== decode(code)) begin
      failures++;
      $display("FAIL %s: ch%0d L=%b X=%b, expected L=%b X=%b (t=%0.3f ns)",
               what, ch, l, x, code, decode(code), $realtime);
    end
  endtask

  task automatic check(input string what);
    check_ch(what, 1, l1, x1, m_code1);
    check_ch(what, 2, l2, x2, m_code2);
  endtask

  task automatic check_sdo_low(input string what);
    cases++;
    if (sdo1 !== 1'b0 || sdo2 !== 1'b0) begin
      failures++;
      $display("FAIL %s: SDO ch1=%b ch2=%b, expected 0", what, sdo1, sdo2);
    end
  endtask

  // Monitors: L and X move only on LE's rising edge or in reset; SDO moves
  // only on falling SCLK or in reset. Each is one case per channel at the end.
  realtime t_le = -1.0;
  int      bad_out1 = 0, bad_out2 = 0, bad_sdo1 = 0, bad_sdo2 = 0;
  realtime t_bad_out1, t_bad_out2, t_bad_sdo1, t_bad_sdo2;

  always @(posedge le) t_le = $realtime;

  always @(l1 or x1)
    if (rst_n !== 1'b0 && $realtime - t_le > T_MOVE) begin
      if (bad_out1 == 0) t_bad_out1 = $realtime;
      bad_out1++;
    end
  always @(l2 or x2)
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

  task automatic load_code(input logic [4:0] code, input string what);
    send(code, 5);
    check({what, ", before LE"});   // nothing moves without LE
    latch(what);
  endtask

  // ---------------------------------------------------------------- cases
  int unsigned r;
  logic [4:0]  c;
  int          n;
  string       s;

  // A frame's worth of bench time is 100 ns; this bound is far above the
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

    // Every code 0..31, L and X each.
    for (int k = 0; k < 32; k++) load_code(k[4:0], $sformatf("code %0d", k));

    // Short frames: fewer than 5 bits; the register keeps older bits.
    for (n = 1; n <= 4; n++)
      for (int t = 0; t < 4; t++) begin
        r = $random(seed);
        load_code(r[4:0], "short frame, preload");
        r = $random(seed);
        send(r, n);
        latch($sformatf("short frame of %0d bits", n));
      end

    // Long frames: more than 5 bits; the last five count.
    for (n = 6; n <= 12; n++)
      for (int t = 0; t < 2; t++) begin
        r = $random(seed);
        send(r, n);
        latch($sformatf("long frame of %0d bits", n));
      end

    // LE pulsed while shifting, after bit k of a 5-bit frame: loads what the
    // register holds then; the frame's end is loaded by the next LE.
    for (int k = 1; k <= 5; k++) begin
      r = $random(seed);
      c = r[4:0] ^ 5'b10101;
      for (int i = 4; i >= 0; i--) clock_bit(c[i], (4 - i) == k - 1);
      latch($sformatf("end of frame after LE at bit %0d", k));
    end

    // LE held high while shifting a new code: no further load.
    load_code(5'd21, "code 21 before LE held high");
    #20.0 le = 1'b1; model_load();
    #(T_LX) check("LE rise, code 21");
    #(20.0 - T_LX) send(5'd10, 5);
    check("code 10 shifted while LE high");
    le = 1'b0;
    latch("code 10 after LE held high");

    // Asynchronous reset in the middle of a frame, SCLK low and SCLK high.
    load_code(5'd31, "code 31 before reset mid-frame");
    send(5'b101, 3);
    fork
      clock_bit(1'b1);
      begin #2.7 rst_n = 1'b0; model_reset(); end   // before the rising edge
    join
    check("reset mid-frame, SCLK low"); check_sdo_low("reset mid-frame, SCLK low");
    #7.3 rst_n = 1'b1;
    send(5'b11, 2);                      // register was cleared: 00011
    latch("2 bits after reset mid-frame");

    load_code(5'd26, "code 26 before reset mid-frame");
    send(5'b01, 2);
    fork
      clock_bit(1'b1);
      begin #9.1 rst_n = 1'b0; model_reset(); #4.6 rst_n = 1'b1; end   // SCLK high
    join
    check("reset mid-frame, SCLK high"); check_sdo_low("reset mid-frame, SCLK high");
    send(5'b1, 1);
    latch("1 bit after reset mid-frame");

    // Asynchronous reset while LE is high, and LE rising during reset.
    load_code(5'd19, "code 19 before reset with LE high");
    #20.0 le = 1'b1; model_load();
    #5.0  check("LE high, code 19");
    #3.3  rst_n = 1'b0; model_reset();
    #(T_LX) check("reset while LE high"); check_sdo_low("reset while LE high");
    #(7.0 - T_LX) rst_n = 1'b1;          // released with LE still high
    #5.0  check("reset released while LE high");
    #20.0 le = 1'b0;
    send(5'd13, 5);
    #20.0 rst_n = 1'b0; model_reset();
    #5.0  le = 1'b1; model_load();       // LE rises during reset: no load
    #1.0  check("LE rise during reset");
    #5.0  rst_n = 1'b1;
    #5.0  check("reset released, LE high");
    #10.0 le = 1'b0;
    #20.0;
    load_code(5'd13, "code 13 after reset");

    // Two-channel daisy chain, ch2's SCLK skewed by -2..+2 ns: the last
    // channel's code goes first, 5 bits a channel.
    for (int sk = -2; sk <= 2; sk++) begin
      logic [4:0] c1, c2;
      skew = sk;
      for (int p = 0; p < 2; p++) begin
        c1 = (p == 0) ? 5'd21 : 5'd10;
        c2 = (p == 0) ? 5'd10 : 5'd21;
        c1 = c1 ^ 5'(sk + 2);            // a different pair at each skew
        c2 = c2 ^ 5'(3 * (sk + 2));
        send({c2, c1}, 10);
        s = $sformatf("chain, skew %0d ns, ch1 %0d ch2 %0d", sk, c1, c2);
        if (m_sr1 !== c1 || m_sr2 !== c2) $fatal(1, "fd_ctrl_tb: model broken in %s", s);
        latch(s);
      end
    end
    skew = 0.0;

    monitor_case("ch1 L/X moved without LE or reset", bad_out1, t_bad_out1);
    monitor_case("ch2 L/X moved without LE or reset", bad_out2, t_bad_out2);
    monitor_case("ch1 SDO moved on rising SCLK", bad_sdo1, t_bad_sdo1);
    monitor_case("ch2 SDO moved on rising SCLK", bad_sdo2, t_bad_sdo2);

    if (cases == 0) $fatal(1, "fd_ctrl_tb: no case ran");
    $display("failures = %0d", failures);
    $display("cases = %0d", cases);
    $finish(0);
  end

endmodule
