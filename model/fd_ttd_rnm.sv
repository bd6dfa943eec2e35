// fd_ttd_rnm: real-number model of FaithfulDelay (5-bit true-time delay, 3.125 ps steps).
//
// Control: fd_ctrl itself (SCLK, SDI, LE, RST_N; L = D, X_i = D_i ^ D_(i+1)), so the model
// loads codes exactly as the macro does and changes state on LE's rising edge only.
//
// RF path: the chain of eleven blocks, each a scattering matrix at the frequencies of a table
// that block runs at one corner measured (benches/model.sh, from the extracted cells):
//
//   SPDT(L0) * S0 * DPDT(L0,L1) * S1 * DPDT(L1,L2) * S2 * DPDT(L2,L3) * S3 * DPDT(L3,L4) * S4 * SPDT(L4)
//
// Si is section i with both its lanes; DPDT(La,Lb) is the DPDT block with la, lb and x = la ^ lb.
// Every block is a two-port whose ports are pairs: two on the left, two on the right (index 0 the
// reference lane, 1 the delay lane). An SPDT's common port is index 0 on its outer side, whose
// index 1 is a matched dummy. With the blocks' quadrants A_LL, A_LR, A_RL, A_RR (2x2 complex),
// two blocks A then B join by the Redheffer star product
//
//   Z_LL = A_LL + A_LR (I - B_LL A_RR)^-1 B_LL A_RL        Z_LR = A_LR (I - B_LL A_RR)^-1 B_LR
//   Z_RL = B_RL (I - A_RR B_LL)^-1 A_RL                    Z_RR = B_RR + B_RL (I - A_RR B_LL)^-1 A_RR B_LR
//
// which is the cascade of the blocks' transfer (T) matrices, T_chain = T_1 T_2 ... T_11, written
// so that no block's transmission quadrant is inverted: T needs (B_RL)^-1, and a DPDT whose
// on path joins two shunted ports makes B_RL nearly singular. Reflections between blocks and
// the idle lanes' paths are in the model, not fitted per state. Chain: S21 = Z_RL[0][0],
// S11 = Z_LL[0][0], S22 = Z_RR[0][0]. Complex numbers are pairs of reals.
//
// Group delay at a table frequency f, from its neighbours f - 50 MHz and f + 50 MHz (DR8: the
// extraction's definition, never phase over omega):
//   tau(f) = -arg( S21(f + 50 MHz) / S21(f - 50 MHz) ) / (2 pi 100 MHz)
//
// Switching: after LE each series device's gate moves as 1 - exp(-t / tau_g), tau_g being the
// block's gate time constant (control mid-swing to 63% of the gate swing, the larger of rising
// and falling). S21 at 5 GHz is taken to move the same way from the old state's value to the
// new one:
//   S21(t) = S21_new + (S21_old - S21_new) exp(-t / tau_g)
// so its phase is within 3 degrees of the final value once |S21_old - S21_new| exp(-t / tau_g)
// <= |S21_new| sin(3 deg):
//   t_settle = tau_g ln( |S21_old - S21_new| / (|S21_new| sin 3 deg) ),   0 if already within;
// for equal magnitudes |S21_old - S21_new| / |S21_new| = 2 sin(|dphi| / 2): the phase step
// ranks the 992 code changes (DR1).
//
// Tables (plusarg +blocks=DIR, default "blocks"): spdt_s0, spdt_s1 (3-port c t0 t1),
// dpdt_a0b0 ... dpdt_a1b1 (4-port a0 a1 b0 b1), section0 ... section4 (4-port ra da rb db),
// each DIR/NAME.tab: "NPORTS NFREQ", then per frequency f_hz and S[i][j] as "re im" row by
// row (i the output port); every table on the same grid, which must hold 5.0 and 10.0 GHz
// with their 50 MHz neighbours. DIR/gate.tab: "tau_g_ns VALUE". A missing or short table
// stops the run ($fatal).

`timescale 1ns/1ps

module fd_ttd_rnm (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] code,       // the held code (L)
    output logic       ready,      // the tables are read and the 32 states computed
    output real        gd_ps,      // held state: group delay at 10 GHz, ps
    output real        s21_db,     // held state: |S21| at 10 GHz, dB
    output real        s21_deg,    // held state: arg S21 at 10 GHz, degrees
    output real        settle_ns   // last LE: S21 phase at 5 GHz within 3 degrees after this time
);

  localparam int    NFMAX   = 512;          // table points, at most
  localparam real   PI      = 3.14159265358979323846;
  localparam real   F_GD    = 10.0e9;       // group delay and S21 outputs
  localparam real   F_SW    = 5.0e9;        // switching: phase at 5 GHz
  localparam real   SIN3    = 0.05233595624294383;   // sin(3 degrees)

  // ---------------------------------------------------------------- control: fd_ctrl itself
  logic [4:0] l;
  logic [3:0] x;
  fd_ctrl ctrl (.sclk(sclk), .sdi(sdi), .le(le), .rst_n(rst_n), .sdo(sdo), .l(l), .x(x));

  // ---------------------------------------------------------------- matrix store
  // M[h] is a 2x2 complex matrix (mr real part, mi imaginary part). A block at table point k is
  // four matrices at h = blk(b, k) + LL, LR, RL, RR. Block numbers:
  localparam int SPDT_IN  = 0;    // + sel: common port on the left (chain input)
  localparam int SPDT_OUT = 2;    // + sel: common port on the right (chain output)
  localparam int DPDT     = 4;    // + 2 la + lb
  localparam int SECTION  = 8;    // + i
  localparam int NBLK     = 13;
  localparam int LL = 0, LR = 1, RL = 2, RR = 3;
  localparam int SCR  = NBLK * NFMAX * 4;   // scratch matrices
  localparam int ACC  = SCR;                // one code's whole chain (4 matrices)
  localparam int NEW  = SCR + 4;            // a star product's result (4 matrices)
  localparam int T0   = SCR + 8;            // the star product's temporaries T0 ... T0 + 5
  localparam int NM   = SCR + 15 + 4 * 62;  // and the 62 chain prefixes from SCR + 15 (PRE)

  real mr [0:NM-1][0:1][0:1];
  real mi [0:NM-1][0:1][0:1];

  function automatic int blk(input int b, input int k);
    return (b * NFMAX + k) * 4;
  endfunction

  task automatic m_copy(input int z, input int a);
    for (int i = 0; i < 2; i++)
      for (int j = 0; j < 2; j++) begin
        mr[z][i][j] = mr[a][i][j];
        mi[z][i][j] = mi[a][i][j];
      end
  endtask

  // M[z] = M[a] M[b]; z may be a or b
  task automatic m_mul(input int z, input int a, input int b);
    real a00r, a00i, a01r, a01i, a10r, a10i, a11r, a11i;
    real b00r, b00i, b01r, b01i, b10r, b10i, b11r, b11i;
    a00r = mr[a][0][0]; a00i = mi[a][0][0]; a01r = mr[a][0][1]; a01i = mi[a][0][1];
    a10r = mr[a][1][0]; a10i = mi[a][1][0]; a11r = mr[a][1][1]; a11i = mi[a][1][1];
    b00r = mr[b][0][0]; b00i = mi[b][0][0]; b01r = mr[b][0][1]; b01i = mi[b][0][1];
    b10r = mr[b][1][0]; b10i = mi[b][1][0]; b11r = mr[b][1][1]; b11i = mi[b][1][1];
    mr[z][0][0] = a00r * b00r - a00i * b00i + a01r * b10r - a01i * b10i;
    mi[z][0][0] = a00r * b00i + a00i * b00r + a01r * b10i + a01i * b10r;
    mr[z][0][1] = a00r * b01r - a00i * b01i + a01r * b11r - a01i * b11i;
    mi[z][0][1] = a00r * b01i + a00i * b01r + a01r * b11i + a01i * b11r;
    mr[z][1][0] = a10r * b00r - a10i * b00i + a11r * b10r - a11i * b10i;
    mi[z][1][0] = a10r * b00i + a10i * b00r + a11r * b10i + a11i * b10r;
    mr[z][1][1] = a10r * b01r - a10i * b01i + a11r * b11r - a11i * b11i;
    mi[z][1][1] = a10r * b01i + a10i * b01r + a11r * b11i + a11i * b11r;
  endtask

  // M[z] = M[a] + M[b]
  task automatic m_add(input int z, input int a, input int b);
    for (int i = 0; i < 2; i++)
      for (int j = 0; j < 2; j++) begin
        mr[z][i][j] = mr[a][i][j] + mr[b][i][j];
        mi[z][i][j] = mi[a][i][j] + mi[b][i][j];
      end
  endtask

  // M[z] = (I - M[a])^-1 = [[d, -b], [-c, a']] / (a' d - b c), where I - M[a] = [[a', b], [c, d]]
  task automatic m_inv_one_minus(input int z, input int a);
    real ar, ai, br, bi, cr, ci, dr, di, detr, deti, n2, qr, qi;
    ar = 1.0 - mr[a][0][0];  ai = -mi[a][0][0];
    br =     - mr[a][0][1];  bi = -mi[a][0][1];
    cr =     - mr[a][1][0];  ci = -mi[a][1][0];
    dr = 1.0 - mr[a][1][1];  di = -mi[a][1][1];
    detr = (ar * dr - ai * di) - (br * cr - bi * ci);
    deti = (ar * di + ai * dr) - (br * ci + bi * cr);
    n2 = detr * detr + deti * deti;
    if (n2 == 0.0) $fatal(1, "fd_ttd_rnm: I - B_LL A_RR is singular");
    qr = detr / n2;  qi = -deti / n2;                       // 1 / det
    mr[z][0][0] =  dr * qr - di * qi;   mi[z][0][0] =  dr * qi + di * qr;
    mr[z][0][1] = -(br * qr - bi * qi); mi[z][0][1] = -(br * qi + bi * qr);
    mr[z][1][0] = -(cr * qr - ci * qi); mi[z][1][0] = -(cr * qi + ci * qr);
    mr[z][1][1] =  ar * qr - ai * qi;   mi[z][1][1] =  ar * qi + ai * qr;
  endtask

  // Blocks z = a * b (star product, equations in the header); z may be a or b.
  task automatic star(input int z, input int a, input int b);
    int d, e, p, q, r, s;
    d = T0; e = T0 + 1; p = T0 + 2; q = T0 + 3; r = T0 + 4; s = T0 + 5;
    m_mul(d, b + LL, a + RR);  m_inv_one_minus(d, d);    // D = (I - B_LL A_RR)^-1
    m_mul(e, a + RR, b + LL);  m_inv_one_minus(e, e);    // E = (I - A_RR B_LL)^-1
    m_mul(p, a + LR, d);                                 // A_LR D
    m_mul(q, p, b + LL);  m_mul(q, q, a + RL);
    m_add(NEW + LL, a + LL, q);                          // Z_LL = A_LL + A_LR D B_LL A_RL
    m_mul(NEW + LR, p, b + LR);                          // Z_LR = A_LR D B_LR
    m_mul(r, b + RL, e);                                 // B_RL E
    m_mul(NEW + RL, r, a + RL);                          // Z_RL = B_RL E A_RL
    m_mul(s, r, a + RR);  m_mul(s, s, b + LR);
    m_add(NEW + RR, b + RR, s);                          // Z_RR = B_RR + B_RL E A_RR B_LR
    for (int i = 0; i < 4; i++) m_copy(z + i, NEW + i);
  endtask

  // ---------------------------------------------------------------- tables
  int  nf = 0;                 // table points
  real freq [0:NFMAX-1];
  real tau_g_ns = 0.0;
  int  k_gd, k_sw;             // table points of 10 GHz and 5 GHz

  real sr [0:15];              // one table line's S[i][j], real and imaginary parts
  real si [0:15];

  // Reads DIR/NAME.tab into block b at every point. lft and rgt give the block's left and right
  // port pairs as the table's port numbers; -1 is the matched dummy port (all its S zero).
  task automatic read_block(input string dir, input string name, input int b,
                            input int l0, input int l1, input int r0, input int r1);
    int fd, n, np, nfr, port [0:3];
    real f;
    string path;
    path = {dir, "/", name, ".tab"};
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "fd_ttd_rnm: cannot read %s", path);
    n = $fscanf(fd, "%d %d", np, nfr);
    if (n != 2 || (np != 3 && np != 4) || nfr < 3 || nfr > NFMAX)
      $fatal(1, "fd_ttd_rnm: %s: bad header", path);
    if (nf == 0) nf = nfr;
    else if (nfr != nf) $fatal(1, "fd_ttd_rnm: %s has %0d points, not %0d", path, nfr, nf);
    port[0] = l0; port[1] = l1; port[2] = r0; port[3] = r1;
    for (int k = 0; k < nf; k++) begin
      n = $fscanf(fd, "%e", f);
      if (n != 1) $fatal(1, "fd_ttd_rnm: %s: short at point %0d", path, k);
      if (b == SPDT_IN) freq[k] = f;
      else if (f != freq[k]) $fatal(1, "fd_ttd_rnm: %s: point %0d is at %g Hz, not %g", path, k, f, freq[k]);
      for (int i = 0; i < np * np; i++) begin
        n = $fscanf(fd, "%e %e", sr[i], si[i]);
        if (n != 2) $fatal(1, "fd_ttd_rnm: %s: short at point %0d", path, k);
      end
      // quadrant Q of the block: rows are its output side, columns its input side
      for (int qd = 0; qd < 4; qd++)
        for (int i = 0; i < 2; i++)
          for (int j = 0; j < 2; j++) begin
            int po, pin, h;
            po  = port[(qd == RL || qd == RR) ? 2 + i : i];
            pin = port[(qd == LR || qd == RR) ? 2 + j : j];
            h = blk(b, k) + qd;
            mr[h][i][j] = (po < 0 || pin < 0) ? 0.0 : sr[po * np + pin];
            mi[h][i][j] = (po < 0 || pin < 0) ? 0.0 : si[po * np + pin];
          end
    end
    $fclose(fd);
  endtask

  function automatic int point_at(input real f);
    for (int k = 1; k < nf - 1; k++)
      if (freq[k] > f - 1e3 && freq[k] < f + 1e3) return k;
    $fatal(1, "fd_ttd_rnm: the tables have no point at %g Hz with two neighbours", f);
    return -1;
  endfunction

  // ---------------------------------------------------------------- the 32 states
  real s21r [0:31][0:NFMAX-1], s21i [0:31][0:NFMAX-1];
  real s11r [0:31][0:NFMAX-1], s11i [0:31][0:NFMAX-1];
  real s22r [0:31][0:NFMAX-1], s22i [0:31][0:NFMAX-1];

  // The chain in every code at table point k. The chain up to section i depends on bits
  // D0 ... Di only, so it is formed once for each of their 2^(i+1) values (PRE, 62 block
  // sets) and each code's chain ends on its own prefix:
  //   P_0(D0)        = SPDT(D0) * S0
  //   P_i(D0 ... Di) = P_(i-1)(D0 ... D(i-1)) * DPDT(D(i-1), Di) * Si
  //   chain(code)    = P_4(D0 ... D4) * SPDT(D4)
  localparam int PRE = SCR + 15;            // prefix i, bits v: PRE + 4 (2^(i+1) - 2 + v)
  task automatic cascade_all(input int k);
    int h, g, d_last, d_new;
    for (int v = 0; v < 2; v++) begin
      h = PRE + 4 * v;
      star(h, blk(SPDT_IN + v, k), blk(SECTION, k));
    end
    for (int i = 1; i < 5; i++)
      for (int v = 0; v < (2 << i); v++) begin
        g = PRE + 4 * ((1 << i) - 2 + (v & ((1 << i) - 1)));       // prefix of the lower bits
        h = PRE + 4 * ((2 << i) - 2 + v);
        d_last = (v >> (i - 1)) & 1;
        d_new  = (v >> i) & 1;
        star(h, g, blk(DPDT + 2 * d_last + d_new, k));
        star(h, h, blk(SECTION + i, k));
      end
    for (int c = 0; c < 32; c++) begin
      star(ACC, PRE + 4 * (30 + c), blk(SPDT_OUT + ((c >> 4) & 1), k));
      s21r[c][k] = mr[ACC + RL][0][0];  s21i[c][k] = mi[ACC + RL][0][0];
      s11r[c][k] = mr[ACC + LL][0][0];  s11i[c][k] = mi[ACC + LL][0][0];
      s22r[c][k] = mr[ACC + RR][0][0];  s22i[c][k] = mi[ACC + RR][0][0];
    end
  endtask

  // ---------------------------------------------------------------- figures of a state
  function automatic real db(input real re, input real im);
    return 10.0 * $log10(re * re + im * im);
  endfunction

  function automatic real deg(input real re, input real im);
    return $atan2(im, re) * 180.0 / PI;
  endfunction

  // tau(f_k) = -arg(S21(f_k+1) / S21(f_k-1)) / (2 pi (f_k+1 - f_k-1)), in ps
  function automatic real gd_at(input int c, input int k);
    real ar, ai, br, bi;
    ar = s21r[c][k+1]; ai = s21i[c][k+1];              // S21(f + 50 MHz)
    br = s21r[c][k-1]; bi = s21i[c][k-1];              // S21(f - 50 MHz)
    // arg(a / b) = atan2(Im(a conj b), Re(a conj b))
    return -$atan2(ai * br - ar * bi, ar * br + ai * bi) / (2.0 * PI * (freq[k+1] - freq[k-1])) * 1e12;
  endfunction

  function automatic real gd_10g_ps(input int c);
    return gd_at(c, k_gd);
  endfunction

  // t_settle = tau_g ln(|S21_old - S21_new| / (|S21_new| sin 3 deg)) at 5 GHz, 0 if within
  function automatic real settle_of(input int from, input int to);
    real dr, di, step, mag;
    dr = s21r[from][k_sw] - s21r[to][k_sw];
    di = s21i[from][k_sw] - s21i[to][k_sw];
    step = $sqrt(dr * dr + di * di);
    mag  = $sqrt(s21r[to][k_sw] ** 2 + s21i[to][k_sw] ** 2);
    if (step <= mag * SIN3) return 0.0;
    return tau_g_ns * $ln(step / (mag * SIN3));
  endfunction

  // the phase step at 5 GHz from one code to another, degrees in (-180, 180]
  function automatic real step_deg(input int from, input int to);
    real ar, ai, br, bi;
    ar = s21r[to][k_sw];   ai = s21i[to][k_sw];
    br = s21r[from][k_sw]; bi = s21i[from][k_sw];
    return $atan2(ai * br - ar * bi, ar * br + ai * bi) * 180.0 / PI;
  endfunction

  // ---------------------------------------------------------------- start: read, compute
  initial begin
    string dir;
    int fd, n;
    string key;
    ready = 1'b0;
    if (!$value$plusargs("blocks=%s", dir)) dir = "blocks";
    read_block(dir, "spdt_s0", SPDT_IN + 0, 0, -1, 1, 2);
    read_block(dir, "spdt_s1", SPDT_IN + 1, 0, -1, 1, 2);
    read_block(dir, "spdt_s0", SPDT_OUT + 0, 1, 2, 0, -1);
    read_block(dir, "spdt_s1", SPDT_OUT + 1, 1, 2, 0, -1);
    read_block(dir, "dpdt_a0b0", DPDT + 0, 0, 1, 2, 3);
    read_block(dir, "dpdt_a0b1", DPDT + 1, 0, 1, 2, 3);
    read_block(dir, "dpdt_a1b0", DPDT + 2, 0, 1, 2, 3);
    read_block(dir, "dpdt_a1b1", DPDT + 3, 0, 1, 2, 3);
    for (int i = 0; i < 5; i++) read_block(dir, $sformatf("section%0d", i), SECTION + i, 0, 1, 2, 3);
    fd = $fopen({dir, "/gate.tab"}, "r");
    if (fd == 0) $fatal(1, "fd_ttd_rnm: cannot read %s/gate.tab", dir);
    n = $fscanf(fd, "%s %e", key, tau_g_ns);
    if (n != 2 || key != "tau_g_ns" || tau_g_ns <= 0.0) $fatal(1, "fd_ttd_rnm: bad gate.tab");
    $fclose(fd);
    k_gd = point_at(F_GD);
    k_sw = point_at(F_SW);
    for (int k = 0; k < nf; k++) cascade_all(k);
    ready = 1'b1;
  end

  // ---------------------------------------------------------------- outputs, on LE
  // The holding register moves L and X on the one LE edge; the state is read once both have
  // moved (#0). The DPDT tables exist for x = la ^ lb, the only states fd_ctrl makes.
  int held = 0;
  always @(l or x) begin
    #0;
    if (x !== (l[3:0] ^ l[4:1])) begin
      $error("fd_ttd_rnm: L = %b with X = %b is no state of the tables", l, x);
      gd_ps = 0.0 / 0.0; s21_db = 0.0 / 0.0; s21_deg = 0.0 / 0.0; settle_ns = 0.0 / 0.0;
    end else begin
      wait (ready);
      settle_ns = settle_of(held, l);
      held      = l;
      code      = l;
      gd_ps     = gd_10g_ps(l);
      s21_db    = db(s21r[l][k_gd], s21i[l][k_gd]);
      s21_deg   = deg(s21r[l][k_gd], s21i[l][k_gd]);
    end
  end

endmodule
