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
// Off the tables' grid, at f_k < f < f_k+1 (states_at): each block's S is taken linearly between
// its two points,
//   S(f) = S(f_k) + (S(f_k+1) - S(f_k)) (f - f_k) / (f_k+1 - f_k)
// and the blocks are joined as above. The longest lane (16 units and its wire, about 51 ps) turns
// by 2 pi 51 ps 50 MHz = 0.016 rad from one point to the next, so the chord is short of the arc
// by 0.016^2 / 8 = 3e-5 in magnitude and errs far less in phase.
//
// Switching (review finding R4-2). The logic moves L and X t_lx after LE (to the controls'
// mid-swing). A change moves the switch blocks M whose state changes: SPDT in if L0 does, SPDT
// out if L4 does, DPDT i if (L_i, L_i+1) does. An SPDT moves its four gates (class spdt); a DPDT
// its straight and crossed series gates (classes straight and crossed) if X_i changes, and its
// shunt gates (class shunt), which follow L_i and L_i+1. A gate of class c follows, from its
// control's mid-swing, a delayed exponential with the class's dead time d and time constant tau
// on that edge (the slowest gate of the class in the bench's block transient):
//   rising:  v(t) = vdd (1 - exp(-(t - d_c,rise) / tau_c,rise))
//   falling: v(t) = vdd exp(-(t - d_c,fall) / tau_c,fall)
// A device conducts while its gate is above its threshold V_T; below V_T its channel's
// conductance falls as exp((v - V_T) / (n phi_t)), and a falling gate's slope there is V_T / tau.
// So the old devices of class c stop at, and then fade with,
//   t_off,c = t_lx + d_c,fall + tau_c,fall ln(vdd / V_T)        tau_s,c = n phi_t tau_c,fall / V_T
// Above V_T a new device's conductance follows v - V_T; it counts as on once it has half its
// full overdrive, v = V_T + kappa (vdd - V_T) with kappa = 1/2 (twice its on-resistance, about
// 16 ohm at the slow corners, where its block then loses some 0.5 dB more):
//   t_on,c  = t_lx + d_c,rise + tau_c,rise ln(vdd / ((1 - kappa) (vdd - V_T))).
// Block b takes the latest of its classes: t_off,b (with that class's tau_s,b) and t_on,b. Its
// old state's weight is
//   e_b(t) = 1 for t < t_off,b,  exp(-(t - t_off,b) / tau_s,b) after,
// and S21 at 5 GHz is the chain's multilinear mix over the moving blocks' old and new states:
//   S21(t) = sum over A in M of  S21[A old, M - A new]  prod_(b in A) e_b(t)  prod_(b in M - A) (1 - e_b(t))
// S21[A old, M - A new] is the chain with the blocks of A in their old states and the rest in
// their new ones, the tables joined at 5 GHz (all 1,024 combinations of the six switch blocks'
// states, computed once): a mixed state is another code's path, or one that ends in an idle,
// shunted lane. Until t_off the chain is held in its old state: in the transistors the devices
// that are partly on then distort S21's phase whatever the step, so a one-LSB change takes as
// long as a large one. The switching bench reads S21 by a sliding one-period DFT, the mean of
// S21 over the period T = 1 / 5 GHz that ends at t:
//   S21_T(t) = (1 / T) integral from t - T to t of S21(u) du
// and the change has settled when S21_T stays within 3 degrees of S21_new and the new devices
// conduct:
//   t_settle = max( max_b t_on,b,  the last t with |arg(S21_T(t) / S21_new)| > 3 deg )
// on a 10 ps grid, from LE. The 992 code changes are ranked by it (DR1).
//
// Tables (plusarg +blocks=DIR, default "blocks"): spdt_s0, spdt_s1 (3-port c t0 t1),
// dpdt_a0b0 ... dpdt_a1b1 (4-port a0 a1 b0 b1), section0 ... section4 (4-port ra da rb db),
// each DIR/NAME.tab: "NPORTS NFREQ", then per frequency f_hz and S[i][j] as "re im" row by
// row (i the output port); every table on the same grid, which must hold 5.0 and 10.0 GHz
// with their 50 MHz neighbours. DIR/gate.tab, "key value" lines in this order: vdd_v, vt_v,
// nphit_v, t_lx_ns, then for CLASS = spdt, straight, crossed, shunt and EDGE = rise, fall:
// CLASS_EDGE_dead_ns, CLASS_EDGE_tau_ns. A missing, short or disordered table stops the run
// ($fatal).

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
  localparam real   TAN3    = 0.05240777928304121;   // tan(3 degrees)
  localparam real   DT_SW   = 10e-3;        // switching: time grid, ns
  localparam int    NWIN    = 20;           // one period of 5 GHz on that grid (200 ps)
  localparam real   KAPPA   = 0.5;          // switching: a new device is on at half its overdrive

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
  localparam int CMB  = SCR + 15 + 4 * 62;  // after the 62 chain prefixes from SCR + 15 (PRE):
  localparam int NM   = CMB + 4 * 682;      // the 682 prefixes of the block-state combinations
  localparam int KX   = NFMAX - 1;          // table point kept free for a frequency off the grid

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
  // switching (gate.tab): gate classes and their edges
  localparam int NCLS = 4;
  localparam int C_SPDT = 0, C_STRAIGHT = 1, C_CROSSED = 2, C_SHUNT = 3;
  localparam int RISE = 0, FALL = 1;
  real vdd_v, vt_v, nphit_v, t_lx_ns;
  real dead_ns [0:NCLS-1][0:1];
  real tau_ns  [0:NCLS-1][0:1];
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
    if (n != 2 || (np != 3 && np != 4) || nfr < 3 || nfr > NFMAX - 1)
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

  // ---------------------------------------------------------------- off the grid
  // The 32 codes at a frequency f between two table points: every block taken linearly between
  // its two points into table point KX, then joined (cascade_all); S21 in s21r[c][KX], s21i[c][KX].
  task automatic states_at(input real f);
    int k;
    real u;
    k = -1;
    for (int j = 0; j < nf - 1; j++)
      if (freq[j] <= f && f <= freq[j+1]) k = j;
    if (k < 0) $fatal(1, "fd_ttd_rnm: %g Hz is outside the tables", f);
    u = (f - freq[k]) / (freq[k+1] - freq[k]);
    for (int b = 0; b < NBLK; b++)
      for (int q = 0; q < 4; q++)
        for (int i = 0; i < 2; i++)
          for (int j = 0; j < 2; j++) begin
            mr[blk(b, KX) + q][i][j] = mr[blk(b, k) + q][i][j] + u * (mr[blk(b, k+1) + q][i][j] - mr[blk(b, k) + q][i][j]);
            mi[blk(b, KX) + q][i][j] = mi[blk(b, k) + q][i][j] + u * (mi[blk(b, k+1) + q][i][j] - mi[blk(b, k) + q][i][j]);
          end
    cascade_all(KX);
  endtask

  // ---------------------------------------------------------------- switching
  // S21 at 5 GHz of every combination of the six switch blocks' states, index
  //   v = sel_in + 2 st_0 + 8 st_1 + 32 st_2 + 128 st_3 + 512 sel_out,  st_i = 2 la + lb of DPDT i
  // (a code c is v = D0 + 2 (2 D0 + D1) + ... + 512 D4). Prefixes as in cascade_all: the chain up
  // to section i for each value of its low 1 + 2i bits (2, 8, 32, 128, 512 of them, from CMB).
  real comb_r [0:1023], comb_i [0:1023];

  function automatic int comb_of(input int c);
    int v;
    v = (c & 1) + 512 * ((c >> 4) & 1);
    for (int i = 0; i < 4; i++) v += (2 << (2 * i)) * (2 * ((c >> i) & 1) + ((c >> (i + 1)) & 1));
    return v;
  endfunction

  task automatic combine_all();
    int base [0:4];
    int g, h;
    base[0] = CMB;
    for (int i = 1; i < 5; i++) base[i] = base[i-1] + 4 * (2 << (2 * (i - 1)));
    for (int v = 0; v < 2; v++) star(base[0] + 4 * v, blk(SPDT_IN + v, k_sw), blk(SECTION, k_sw));
    for (int i = 1; i < 5; i++)
      for (int v = 0; v < (2 << (2 * i)); v++) begin
        g = base[i-1] + 4 * (v & ((2 << (2 * (i - 1))) - 1));      // the chain to section i - 1
        h = base[i] + 4 * v;
        star(h, g, blk(DPDT + (v >> (1 + 2 * (i - 1))), k_sw));     // DPDT i - 1 in its state
        star(h, h, blk(SECTION + i, k_sw));
      end
    for (int v = 0; v < 1024; v++) begin
      star(ACC, base[4] + 4 * (v & 511), blk(SPDT_OUT + (v >> 9), k_sw));
      comb_r[v] = mr[ACC + RL][0][0];
      comb_i[v] = mi[ACC + RL][0][0];
    end
    for (int c = 0; c < 32; c++)                                    // the codes, as cascade_all has them
      if ($abs(comb_r[comb_of(c)] - s21r[c][k_sw]) + $abs(comb_i[comb_of(c)] - s21i[c][k_sw]) > 1e-9)
        $fatal(1, "fd_ttd_rnm: block combinations disagree with code %0d", c);
  endtask

  // Block b (0 SPDT in, 1..4 DPDT 0..3, 5 SPDT out) of code c: its field in comb_of's index
  function automatic int field_of(input int c, input int b);
    if (b == 0) return c & 1;
    if (b == 5) return 512 * ((c >> 4) & 1);
    return (2 << (2 * (b - 1))) * (2 * ((c >> (b - 1)) & 1) + ((c >> b) & 1));
  endfunction

  // the latest moment and fade of a class's old devices, and the start of its new ones (ns after LE)
  function automatic real t_off_of(input int cls);
    return t_lx_ns + dead_ns[cls][FALL] + tau_ns[cls][FALL] * $ln(vdd_v / vt_v);
  endfunction
  function automatic real t_on_of(input int cls);
    return t_lx_ns + dead_ns[cls][RISE] + tau_ns[cls][RISE] * $ln(vdd_v / ((1.0 - KAPPA) * (vdd_v - vt_v)));
  endfunction

  // t_settle of a change (equations in the header), ns after LE; 0 for no change
  function automatic real settle_of(input int from, input int to);
    int  m, nmix, v_new, v, ring_k;
    int  mv [0:5];
    real toff [0:5], taus [0:5], e [0:5];
    real ton, t_first, t_last, t_end, t, tl, zr, zi, sr_, si_, nr, ni;
    real wr [0:63], wi [0:63];                  // S21 of the mixes; reduced block by block
    real mixr [0:63], mixi [0:63];
    real ringr [0:NWIN-1], ringi [0:NWIN-1];
    int  cls [0:2], ncls;
    m = 0; ton = 0.0;
    for (int b = 0; b < 6; b++)
      if (field_of(from, b) != field_of(to, b)) begin
        // the classes this block moves
        ncls = 0;
        if (b == 0 || b == 5) begin cls[0] = C_SPDT; ncls = 1; end
        else begin
          cls[0] = C_SHUNT; ncls = 1;
          if ((((from >> (b - 1)) ^ (from >> b)) & 1) != (((to >> (b - 1)) ^ (to >> b)) & 1)) begin
            cls[1] = C_STRAIGHT; cls[2] = C_CROSSED; ncls = 3;
          end
        end
        mv[m] = b; toff[m] = -1.0e9;
        for (int j = 0; j < ncls; j++) begin
          if (t_off_of(cls[j]) > toff[m]) begin
            toff[m] = t_off_of(cls[j]);
            taus[m] = nphit_v * tau_ns[cls[j]][FALL] / vt_v;
          end
          if (t_on_of(cls[j]) > ton) ton = t_on_of(cls[j]);
        end
        m++;
      end
    if (m == 0) return 0.0;
    // S21 of each mix: bit j of the mix set means block mv[j] is in its old state
    nmix = 1 << m;
    v_new = comb_of(to);
    for (int a = 0; a < nmix; a++) begin
      v = v_new;
      for (int j = 0; j < m; j++)
        if ((a >> j) & 1) v = v - field_of(to, mv[j]) + field_of(from, mv[j]);
      mixr[a] = comb_r[v];
      mixi[a] = comb_i[v];
    end
    nr = comb_r[v_new]; ni = comb_i[v_new];
    // from one window before the first t_off (all old) to the last fade, on the DT_SW grid
    t_first = toff[0]; t_end = toff[0] + 12.0 * taus[0];
    for (int j = 1; j < m; j++) begin
      if (toff[j] < t_first) t_first = toff[j];
      if (toff[j] + 12.0 * taus[j] > t_end) t_end = toff[j] + 12.0 * taus[j];
    end
    t_end = t_end + NWIN * DT_SW;
    for (int i = 0; i < NWIN; i++) begin ringr[i] = mixr[nmix - 1]; ringi[i] = mixi[nmix - 1]; end
    sr_ = NWIN * mixr[nmix - 1]; si_ = NWIN * mixi[nmix - 1];
    t_last = -1.0; ring_k = 0;
    // the old state itself, before t_first: off if its phase step exceeds 3 degrees
    zr = sr_ * nr + si_ * ni; zi = si_ * nr - sr_ * ni;               // S21_T conj(S21_new)
    if ($abs(zi) > TAN3 * zr || zr <= 0.0) t_last = t_first;
    t = t_first;
    while (t <= t_end) begin
      for (int j = 0; j < m; j++) e[j] = (t < toff[j]) ? 1.0 : $exp(-(t - toff[j]) / taus[j]);
      for (int a = 0; a < nmix; a++) begin wr[a] = mixr[a]; wi[a] = mixi[a]; end
      for (int j = m - 1; j >= 0; j--)                                 // block mv[j]: new (1 - e) or old (e)
        for (int a = 0; a < (1 << j); a++) begin
          wr[a] = wr[a] * (1.0 - e[j]) + wr[a + (1 << j)] * e[j];
          wi[a] = wi[a] * (1.0 - e[j]) + wi[a + (1 << j)] * e[j];
        end
      sr_ = sr_ - ringr[ring_k] + wr[0]; si_ = si_ - ringi[ring_k] + wi[0];   // sum over the last period
      ringr[ring_k] = wr[0]; ringi[ring_k] = wi[0];
      ring_k = (ring_k + 1) % NWIN;
      zr = sr_ * nr + si_ * ni; zi = si_ * nr - sr_ * ni;
      if ($abs(zi) > TAN3 * zr || zr <= 0.0) t_last = t;
      t = t + DT_SW;
    end
    return (t_last > ton) ? t_last : ton;
  endfunction

  // the phase step at 5 GHz from one code to another, degrees in (-180, 180]
  function automatic real step_deg(input int from, input int to);
    real ar, ai, br, bi;
    ar = s21r[to][k_sw];   ai = s21i[to][k_sw];
    br = s21r[from][k_sw]; bi = s21i[from][k_sw];
    return $atan2(ai * br - ar * bi, ar * br + ai * bi) * 180.0 / PI;
  endfunction

  // ---------------------------------------------------------------- start: read, compute
  function automatic string cls_name(input int c);
    case (c)
      C_SPDT:     return "spdt";
      C_STRAIGHT: return "straight";
      C_CROSSED:  return "crossed";
      default:    return "shunt";
    endcase
  endfunction

  // one "key value" line of gate.tab, which must be KEY
  task automatic read_value(input int fd, input string want, output real value);
    string key;
    if ($fscanf(fd, "%s %e", key, value) != 2 || key != want)
      $fatal(1, "fd_ttd_rnm: gate.tab: expected %s, read %s", want, key);
  endtask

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
    read_value(fd, "vdd_v", vdd_v);
    read_value(fd, "vt_v", vt_v);
    read_value(fd, "nphit_v", nphit_v);
    read_value(fd, "t_lx_ns", t_lx_ns);
    for (int c = 0; c < NCLS; c++)
      for (int ed = 0; ed < 2; ed++) begin
        read_value(fd, {cls_name(c), ed == RISE ? "_rise" : "_fall", "_dead_ns"}, dead_ns[c][ed]);
        read_value(fd, {cls_name(c), ed == RISE ? "_rise" : "_fall", "_tau_ns"}, tau_ns[c][ed]);
        if (tau_ns[c][ed] <= 0.0) $fatal(1, "fd_ttd_rnm: gate.tab: %s has no time constant", cls_name(c));
      end
    if (vdd_v <= 0.0 || vt_v <= 0.0 || vt_v >= vdd_v || nphit_v <= 0.0 || t_lx_ns < 0.0)
      $fatal(1, "fd_ttd_rnm: gate.tab: bad supply, threshold, slope or logic delay");
    $fclose(fd);
    k_gd = point_at(F_GD);
    k_sw = point_at(F_SW);
    for (int k = 0; k < nf; k++) cascade_all(k);
    combine_all();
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
