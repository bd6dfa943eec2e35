// fd_ttd_rnm_tb: drives the real-number model through its serial interface, as an array's
// controller drives the macro, and writes what the model gives.
//
// Every load is an 8-bit frame, T2 T1 T0 D4 ... D0 MSB first on rising SCLK at 50 MHz, LE one
// period after the last edge, no SCLK edge within 10 ns after LE; the model's held code and
// trim are checked after each.
// 1. Each code 0..31 is loaded at trim 0. For each, a line per table frequency f = 5.0 ...
//    18.0 GHz (every 100 MHz) goes to the file given by +out=FILE (default model_states.txt):
//      code f_ghz gd_ps s21_db s21_deg s11_db s22_db
//    Group delay is the model's, from f - 50 MHz and f + 50 MHz (DR8).
//    Then the trimmed states TRIM_CODES, TRIM_TRIMS (code, trim; each trim bit set in some,
//    codes with the output SPDT in both states), each loaded, and its outputs at 10 GHz printed:
//      model_trim_s21_db C T = ..., model_trim_s21_deg C T = ..., model_trim_gd_ps C T = ...
//    (bench model compares them with the chain fd_core_at code=C trim=T: benches/model.sh lists
//    the same pairs).
// 2. Off the tables' grid: the 32 codes at the 261 points 5.025, 5.075 ... 18.025 GHz (each midway
//    between two table points, the blocks interpolated there: the model's states_at); group
//    delay at the 259 inner points from their neighbours 50 MHz either side, a line each to the
//    file given by +offgrid=FILE (default model_offgrid.txt): code f_ghz gd_ps.
// 3. The code changes: the 992 at trim 0 and, with +trims=FILE (a trim table, "code trim" lines,
//    benches/trim_table_tt.txt), the 992 of the calibrated mode, each code at its trim. The
//    start state is loaded, then the end state, and the model's settling time after that LE is
//    read. Prints model_modes, model_changes, the worst change of either mode (model_worst_mode,
//    0 trim 0 or 1 calibrated, model_worst_from, _from_trim, _to, _to_trim, _step_deg,
//    _settle_ns; the first in the order mode, a = 0..31, b = 0..31 among those of the longest
//    time), model_worst_ties (within 1 fs), and each mode's ten slowest changes on lines
//    "model rank R, MODE: ..." that are no figures.
// 4. With +list=FILE (lines "A TA B TB"), each listed change from the steady state A/TA:
//    model_settle_A_TA_B_TB_ns, then model_listed.
// +only=states runs 1 and 2 (bench model), +only=changes runs 3 and 4 (bench switching); without
// it, all. Prints "model_gd_ps C = G" for each code at 10 GHz and the trimmed states' lines (1),
// and "model_done" last. A held code or trim that differs from the loaded one, or a change
// without a settling time, stops the run.

`timescale 1ns/1ps

module fd_ttd_rnm_tb;

  logic sclk = 1'b0, sdi = 1'b0, le = 1'b0, rst_n = 1'b1;
  logic sdo, ready;
  logic [4:0] code;
  logic [2:0] trim;
  real gd_ps, s21_db, s21_deg, settle_ns;

  fd_ttd_rnm dut (.sclk(sclk), .sdi(sdi), .le(le), .rst_n(rst_n), .sdo(sdo), .code(code),
                  .trim(trim), .ready(ready), .gd_ps(gd_ps), .s21_db(s21_db),
                  .s21_deg(s21_deg), .settle_ns(settle_ns));

  // one frame, the word {t, c}: its bit b on SDI over [20 (7 - b), 20 (7 - b) + 20] ns, SCLK
  // rising 5 ns into it; LE rises 25 ns after the last rising edge and falls 10 ns later; the
  // next frame starts 15 ns after that (so no SCLK rise within 10 ns after LE rises)
  task automatic load(input logic [4:0] c, input logic [2:0] t = 3'd0);
    logic [7:0] w;
    w = {t, c};
    for (int b = 7; b >= 0; b--) begin
      sdi = w[b];
      #5  sclk = 1'b1;
      #10 sclk = 1'b0;
      #5;
    end
    #20 le = 1'b1;
    #10 le = 1'b0;
    #15;
    if (code !== c || trim !== t)
      $fatal(1, "fd_ttd_rnm_tb: loaded code %0d trim %0d, the model holds code %0d trim %0d", c, t, code, trim);
  endtask

  // the trimmed states of part 1 (code, trim): benches/model.sh's trim_pairs, in this order
  localparam int NTRIM = 8;
  localparam logic [63:0] TRIM_CODES = {8'd0, 8'd31, 8'd21, 8'd10, 8'd15, 8'd16, 8'd0, 8'd31};
  localparam logic [63:0] TRIM_TRIMS = {8'd1, 8'd2,  8'd3,  8'd4,  8'd5,  8'd6,  8'd7, 8'd7};
  function automatic int trim_code(input int j);
    return TRIM_CODES[8 * (NTRIM - 1 - j) +: 8];
  endfunction
  function automatic int trim_t(input int j);
    return TRIM_TRIMS[8 * (NTRIM - 1 - j) +: 8];
  endfunction

  localparam int  NOFF   = 261;              // off-grid points
  localparam real F_OFF0  = 5.025e9;          // the first of them
  localparam real DF_OFF  = 50e6;
  real offr [0:31][0:NOFF-1], offi [0:31][0:NOFF-1];

  string out, offgrid, only;
  int fd;
  bit run_states, run_changes;
  real worst_t = -1.0;
  int worst_from = -1, worst_to = -1, worst_mode = 0, changes = 0, ties = 0, nmodes, wf, wt;
  real settle_all [0:1][0:31][0:31];
  string listf, line;
  int nlist, la, lta, lb, ltb;

  // the trim table of the calibrated mode (+trims=FILE: '#' comments, then "code trim" for each of
  // the 32 codes, benches/trim_table_tt.txt); returns the number of modes to rank, 2 with a table
  // and 1 (trim 0 alone) without
  logic [2:0] tab [0:31];
  function automatic int read_trims();
    string f, ln;
    int fdt, c, t, n;
    bit seen [0:31];
    if (!$value$plusargs("trims=%s", f)) return 1;
    fdt = $fopen(f, "r");
    if (fdt == 0) $fatal(1, "fd_ttd_rnm_tb: cannot read %s", f);
    n = 0;
    for (int k = 0; k < 32; k++) seen[k] = 1'b0;
    while ($fgets(ln, fdt)) begin
      if (ln.len() == 0 || ln[0] == "#" || ln == "\n") continue;
      if ($sscanf(ln, "%d %d", c, t) != 2 || c < 0 || c > 31 || t < 0 || t > 7 || seen[c])
        $fatal(1, "fd_ttd_rnm_tb: %s: line '%s' is not 'code trim' of a new code", f, ln);
      tab[c] = t; seen[c] = 1'b1; n++;
    end
    $fclose(fdt);
    if (n != 32) $fatal(1, "fd_ttd_rnm_tb: %s holds %0d codes, not 32", f, n);
    return 2;
  endfunction
  real last_t, best;                          // the ranking's print
  int  last_a, last_b, ba, bb;

  initial begin
    if (!$value$plusargs("out=%s", out)) out = "model_states.txt";
    if (!$value$plusargs("only=%s", only)) only = "";
    if (only != "" && only != "states" && only != "changes")
      $fatal(1, "fd_ttd_rnm_tb: +only=%s is neither states nor changes", only);
    run_states = (only != "changes");
    run_changes = (only != "states");
    #1 rst_n = 1'b0;
    #2 rst_n = 1'b1;
    wait (ready);
    #10;

    // 1. the 32 states
    if (run_states) begin
      fd = $fopen(out, "w");
      if (fd == 0) $fatal(1, "fd_ttd_rnm_tb: cannot write %s", out);
      $fdisplay(fd, "# code f_ghz gd_ps s21_db s21_deg s11_db s22_db (fd_ttd_rnm, tables of this run)");
      for (int c = 0; c < 32; c++) begin
        load(c);
        $display("model_gd_ps %0d = %.4f", c, gd_ps);
        for (int k = 1; k < dut.nf - 1; k += 2)
          $fdisplay(fd, "%0d %.3f %.5f %.5f %.4f %.5f %.5f", c, dut.freq[k] / 1e9, dut.gd_at(c, k),
                    dut.db(dut.s21r[c][k], dut.s21i[c][k]), dut.deg(dut.s21r[c][k], dut.s21i[c][k]),
                    dut.db(dut.s11r[c][k], dut.s11i[c][k]), dut.db(dut.s22r[c][k], dut.s22i[c][k]));
    end
    $fclose(fd);
    for (int j = 0; j < NTRIM; j++) begin
      load(trim_code(j), trim_t(j));
      $display("model_trim_s21_db %0d %0d = %.6f", trim_code(j), trim_t(j), s21_db);
      $display("model_trim_s21_deg %0d %0d = %.5f", trim_code(j), trim_t(j), s21_deg);
      $display("model_trim_gd_ps %0d %0d = %.5f", trim_code(j), trim_t(j), gd_ps);
    end

    // 2. off the grid
    if (!$value$plusargs("offgrid=%s", offgrid)) offgrid = "model_offgrid.txt";
    for (int j = 0; j < NOFF; j++) begin
      dut.states_at(F_OFF0 + DF_OFF * j);
      for (int c = 0; c < 32; c++) begin
        offr[c][j] = dut.s21r[c][dut.KX];
        offi[c][j] = dut.s21i[c][dut.KX];
      end
    end
    fd = $fopen(offgrid, "w");
    if (fd == 0) $fatal(1, "fd_ttd_rnm_tb: cannot write %s", offgrid);
    $fdisplay(fd, "# code f_ghz gd_ps (fd_ttd_rnm off the tables' grid, blocks interpolated)");
    for (int c = 0; c < 32; c++)
      for (int j = 1; j < NOFF - 1; j++)
        // -arg(S21(f + 50 MHz) / S21(f - 50 MHz)) / (2 pi 100 MHz)
        $fdisplay(fd, "%0d %.3f %.6f", c, (F_OFF0 + DF_OFF * j) / 1e9,
                  -$atan2(offi[c][j+1] * offr[c][j-1] - offr[c][j+1] * offi[c][j-1],
                          offr[c][j+1] * offr[c][j-1] + offi[c][j+1] * offi[c][j-1])
                  / (2.0 * dut.PI * 2.0 * DF_OFF) * 1e12);
    $fclose(fd);
    end

    if (run_changes) begin
      // 3. the code changes of each mode, each through the serial interface: mode 0 at trim 0,
      // mode 1 (with +trims) each code at its trim from the table
      nmodes = read_trims();
      for (int md = 0; md < nmodes; md++)
        for (int a = 0; a < 32; a++)
          for (int b = 0; b < 32; b++)
            if (a != b) begin
              load(a, md ? tab[a] : 3'd0);
              load(b, md ? tab[b] : 3'd0);
              changes++;
              if (settle_ns != settle_ns)
                $fatal(1, "fd_ttd_rnm_tb: no settling time for %0d to %0d (no switch.tab?)", a, b);
              settle_all[md][a][b] = settle_ns;
              if (settle_ns > worst_t) begin
                worst_t = settle_ns; worst_mode = md; worst_from = a; worst_to = b;
              end
            end
      for (int md = 0; md < nmodes; md++)
        for (int a = 0; a < 32; a++)
          for (int b = 0; b < 32; b++)
            if (a != b && settle_all[md][a][b] > worst_t - 1e-6) ties++;
      // the ten slowest of each mode, on lines that are no figures
      for (int md = 0; md < nmodes; md++) begin
        last_t = 1.0e9; last_a = -1; last_b = -1;
        for (int r = 1; r <= 10; r++) begin
          best = -1.0; ba = -1; bb = -1;
          for (int a = 0; a < 32; a++)
            for (int b = 0; b < 32; b++)
              if (a != b && (settle_all[md][a][b] < last_t ||
                             (settle_all[md][a][b] == last_t && 32 * a + b > 32 * last_a + last_b)) &&
                  settle_all[md][a][b] > best) begin
                best = settle_all[md][a][b]; ba = a; bb = b;
              end
          wf = md ? tab[ba] : 0;
          wt = md ? tab[bb] : 0;
          if (md)
            $display("model rank %0d, calibrated: %0d/%0d to %0d/%0d, %.4f ns, step %.3f degrees", r,
                     ba, wf, bb, wt, best, dut.step_deg(ba + 32 * wf, bb + 32 * wt));
          else
            $display("model rank %0d, trim 0: %0d/%0d to %0d/%0d, %.4f ns, step %.3f degrees", r,
                     ba, wf, bb, wt, best, dut.step_deg(ba + 32 * wf, bb + 32 * wt));
          last_t = best; last_a = ba; last_b = bb;
        end
      end
      wf = worst_mode ? tab[worst_from] : 0;
      wt = worst_mode ? tab[worst_to] : 0;
      $display("model_modes = %0d", nmodes);
      $display("model_changes = %0d", changes);
      $display("model_worst_mode = %0d", worst_mode);
      $display("model_worst_from = %0d", worst_from);
      $display("model_worst_from_trim = %0d", wf);
      $display("model_worst_to = %0d", worst_to);
      $display("model_worst_to_trim = %0d", wt);
      $display("model_worst_step_deg = %.3f", dut.step_deg(worst_from + 32 * wf, worst_to + 32 * wt));
      $display("model_worst_settle_ns = %.4f", worst_t);
      $display("model_worst_ties = %0d", ties);
      // 4. the listed changes (+list=FILE, lines "A TA B TB"), each from the steady state A/TA
      if ($value$plusargs("list=%s", listf)) begin
        fd = $fopen(listf, "r");
        if (fd == 0) $fatal(1, "fd_ttd_rnm_tb: cannot read %s", listf);
        nlist = 0;
        while ($fgets(line, fd)) begin
          if ($sscanf(line, "%d %d %d %d", la, lta, lb, ltb) != 4 || la < 0 || la > 31 || lb < 0 ||
              lb > 31 || lta < 0 || lta > 7 || ltb < 0 || ltb > 7)
            $fatal(1, "fd_ttd_rnm_tb: %s: line '%s' is not 'A TA B TB'", listf, line);
          load(la, lta);
          load(lb, ltb);
          if (settle_ns != settle_ns)
            $fatal(1, "fd_ttd_rnm_tb: no settling time for %0d/%0d to %0d/%0d", la, lta, lb, ltb);
          $display("model_settle_%0d_%0d_%0d_%0d_ns = %.4f", la, lta, lb, ltb, settle_ns);
          nlist++;
        end
        $fclose(fd);
        $display("model_listed = %0d", nlist);
      end
    end
    $display("model_done");
    $finish;
  end

endmodule
