// fd_ttd_rnm: real-number model of FaithfulDelay (5-bit true-time delay, 3.125 ps steps, and
// its 3-bit amplitude trim, 0.5 dB steps).
//
// Control: fd_ctrl itself (SCLK, SDI, LE, RST_N; the 8-bit frame T2 T1 T0 D4 ... D0, MSB first;
// L = D, X_i = D_i ^ D_(i+1), t = T), so the model loads codes and trims exactly as the macro
// does and changes state on LE's rising edge only. Reset gives code 0, trim 0.
//
// RF path: the chain of twelve blocks, each a scattering matrix at the frequencies of a table
// that block runs at one corner measured (benches/model.sh, from the extracted cells):
//
//   SPDT(L0) * S0 * DPDT(L0,L1) * S1 * DPDT(L1,L2) * S2 * DPDT(L2,L3) * S3 * DPDT(L3,L4) * S4
//     * SPDT(L4) * ATT(T)
//
// Si is section i with both its lanes; DPDT(La,Lb) is the DPDT block with la, lb and x = la ^ lb;
// ATT(T) is the attenuator block (fd_atten, p facing the output SPDT, q at RFB) at trim code
// T = 4 t2 + 2 t1 + t0. At T = 0 the chain is the transistor chain fd_core as it is built.
// Every block is a two-port whose ports are pairs: two on the left, two on the right (index 0 the
// reference lane, 1 the delay lane). An SPDT's common port is index 0 on its outer side, whose
// index 1 is a matched dummy; the attenuator's p and q are index 0 of its pairs, both index 1
// matched dummies. With the blocks' quadrants A_LL, A_LR, A_RL, A_RR (2x2 complex),
// two blocks A then B join by the Redheffer star product
//
//   Z_LL = A_LL + A_LR (I - B_LL A_RR)^-1 B_LL A_RL        Z_LR = A_LR (I - B_LL A_RR)^-1 B_LR
//   Z_RL = B_RL (I - A_RR B_LL)^-1 A_RL                    Z_RR = B_RR + B_RL (I - A_RR B_LL)^-1 A_RR B_LR
//
// which is the cascade of the blocks' transfer (T) matrices, T_chain = T_1 T_2 ... T_11, written
// so that no block's transmission quadrant is inverted: T needs (B_RL)^-1, and a DPDT whose
// on path joins two shunted ports makes B_RL nearly singular. Reflections between blocks and
// the idle lanes' paths are in the model, not fitted per state. Chain: S21 = Z_RL[0][0],
// S11 = Z_LL[0][0], S22 = Z_RR[0][0]. Complex numbers are pairs of reals. The 32 codes at T = 0
// are formed at every table point (cascade_all); a state at another trim is joined when it is
// held (chain_at), the code's chain and ATT(T), and its outputs (s21_db, s21_deg, gd_ps) are
// that state's.
//
// Group delay at a table frequency f, from its neighbours f - 50 MHz and f + 50 MHz (DR8: the
// extraction's definition, never phase over omega):
//   tau(f) = -arg( S21(f + 50 MHz) / S21(f - 50 MHz) ) / (2 pi 100 MHz)
//
// Off the tables' grid, at f_k < f < f_k+1 (states_at): each block's S is taken linearly between
// its two points,
//   S(f) = S(f_k) + (S(f_k+1) - S(f_k)) (f - f_k) / (f_k+1 - f_k)
// and the blocks are joined as above (the 32 codes at T = 0). The longest lane (16 units and its
// wire, about 51 ps) turns by 2 pi 51 ps 50 MHz = 0.016 rad from one point to the next, so the
// chord is short of the arc by 0.016^2 / 8 = 3e-5 in magnitude and errs far less in phase.
//
// Switching (review findings R4-2, R5-3). The logic moves L and X t_lx after LE (to the
// controls' mid-swing). A change moves the switch blocks M whose state changes: SPDT in if L0
// does, SPDT out if L4 does, DPDT i if (L_i, L_i+1) does. What a moving block does to its paths
// at 5 GHz is measured at the corner, not derived (benches/model_blocks.sh, model_paths): the
// block alone, 50 ohm on every port, goes through each change of its state (the SPDT: sel 0 -> 1,
// 1 -> 0; the DPDT: all 12 changes of (la, lb)) with a 5 GHz tone at its input in quadrature, so
// its paths' instantaneous transfers H(t) are known exactly, and each change's are written as a
// mix of the block's two states,
//   H(t_c + tau) = e(tau) H_old + n(tau) H_new       (least squares over the block's paths)
// from the control's mid-swing t_c (benches/model_tables.py). e and n are complex. Their sum is
// not 1: the runs show the old path cut first (its throw's shunt turns on in about 0.3 ns) and
// the new one rising with the slower series gates, while the old series devices, still partly
// on into the shunts now on, load it; in between both weights are small, and while n is small
// the new devices' channels also turn its phase (+28 degrees at |n| = 0.08, +1.6 at |n| = 0.42,
// SPDT at tt). In the chain, block b of the change follows its change's e_b and n_b from t_lx,
// each seen at RFB after the chain's delay from the block's output to RFB at 5 GHz (the group
// delay of the whole chain less that of the chain from RFA through the block, DR8's difference
// on the tables), e_b on the start code's path and n_b on the end code's:
//   e_b(t) = e(t - t_lx - d_b,from),  n_b(t) = n(t - t_lx - d_b,to)
// (for the SPDT in, from 57 ps in code 0 to 158 ps in code 31 at ss_cold; without these delays
// the model read the ten bench changes about 0.1 ns early at tt), and S21 at 5 GHz is the
// multilinear mix over the moving blocks' old and new states:
//   S21(t) = sum over A in M of  S21[A old, M - A new]  prod_(b in A) e_b(t)  prod_(b in M - A) n_b(t)
// S21[A old, M - A new] is the chain with the blocks of A in their old states and the rest in
// their new ones, the tables joined at 5 GHz (all 1,024 combinations of the six switch blocks'
// states, computed once): a mixed state is another code's path, or one that ends in an idle,
// shunted lane.
// The attenuator is the seventh block (b = 6, at RFB, so d_6 = 0). A state is a code and its trim,
// s = c + 32 T, and the combinations are those of the seven blocks (8,192, the six switch
// blocks' 1,024 joined with ATT(T) for each T). Its weights come from its own block transient
// through the 56 changes of T (switch.tab's "atten" entries); its one path is never cut, so
// H(t) = (1 - a) H_old + a H_new gives e = 1 - a, n = a. The other blocks' d_b are taken on the
// chain that ends in ATT(0) (the attenuator's group delay moves by 0.25 ps over T, under the
// 10 ps grid). A frame that changes the code, the trim or both has a settling time.
// The switching bench reads the phase with a one-period DFT of the real output against the
// source's EMF, E sin(w u) from u = 0, so with the output E Im(S21(u) e^(jwu)) it reads, for the
// period T = 1 / 5 GHz that ends at u,
//   Z(u) = mean over [u - T, u] of S21  -  mean over [u - T, u] of conj(S21) e^(-2jwu)
// The second term, the image at 2w, is no error of the model: while |S21| changes within the
// period it turns Z's phase by up to about (d ln|S21| / du) T / (4 pi), and so the bench's phase
// is within 3 degrees only once the new path's magnitude rises by less than about 3.3 / ns (with
// six blocks moving, 0 -> 21 at tt on the cells before review R5-5, the transistors' phase is
// 3.5 degrees off when |S21| is at 45% of its final value and rising by 6.5 / ns). The model
// reads its S21(t) the same way, on a 10 ps grid from LE (u = 4 ns + t, LE 4 ns after the tone
// starts, as in bench switching's transient), and the change's settling time is the bench's
// 3-degree test itself:
//   t_settle = the last t at which |arg(Z(t) / S21_new)| > 3 degrees
// (to the crossing, linear between the grid's two points), from LE. The code changes of both
// modes are ranked by it (DR1, R6-1); two changes tie only when the 3-degree test gives them the
// same time (the former floor: docs/failures.md 35).
// Known limit: a block part on is only a mix of its two states' S, so what it reflects while its
// series devices turn on is missing from the chain's standing waves. The transistors then show a
// phase offset of 2 to 4 degrees that fades as the new path comes up; where the turn-on is slow
// it sets the time (21 -> 0 at ss_cold: docs/failures.md 35), so the model's worst change need
// not be the slowest of the changes the bench simulates.
//
// Tables (plusarg +blocks=DIR, default "blocks"): spdt_s0, spdt_s1 (3-port c t0 t1),
// dpdt_a0b0 ... dpdt_a1b1 (4-port a0 a1 b0 b1), section0 ... section4 (4-port ra da rb db),
// atten_t0 ... atten_t7 (2-port p q, trim code T), each DIR/NAME.tab: "NPORTS NFREQ", then per
// frequency f_hz and S[i][j] as "re im" row by row (i the output port); every table on the same
// grid, which must hold 5.0 and 10.0 GHz with their 50 MHz neighbours. DIR/switch.tab
// (switching only): "t_lx_ns T", "grid TAU0 DT N" (ns; DT = 10 ps), then for each change
// "spdt F T", "dpdt F T" or "atten F T" (sel, 2 la + lb, or the trim code) and N lines
// "e_re e_im n_re n_im", in the order spdt 0 1, spdt 1 0, dpdt 0 1, 0 2, 0 3, 1 0, 1 2, ..., 3 2,
// atten 0 1, 0 2, ..., 0 7, 1 0, 1 2, ..., 7 6.
// A missing, short or disordered table stops the run ($fatal); without switch.tab the model
// gives no settling time (settle_ns is NaN).

`timescale 1ns/1ps

module fd_ttd_rnm (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       le,
    input  logic       rst_n,
    output logic       sdo,
    output logic [4:0] code,       // the held code (L)
    output logic [2:0] trim,       // the held trim code (T)
    output logic       ready,      // the tables are read and the 32 states computed
    output real        gd_ps,      // held state (code and trim): group delay at 10 GHz, ps
    output real        s21_db,     // held state (code and trim): |S21| at 10 GHz, dB
    output real        s21_deg,    // held state (code and trim): arg S21 at 10 GHz, degrees
    output real        settle_ns   // last LE: S21 phase at 5 GHz within 3 degrees after this time
);

  localparam int    NFMAX   = 512;          // table points, at most
  localparam real   PI      = 3.14159265358979323846;
  localparam real   F_GD    = 10.0e9;       // group delay and S21 outputs
  localparam real   F_SW    = 5.0e9;        // switching: phase at 5 GHz
  localparam real   TAN3    = 0.05240777928304121;   // tan(3 degrees)
  localparam real   DT_SW   = 10e-3;        // switching: time grid, ns (switch.tab's)
  localparam int    NWIN    = 20;           // one period of 5 GHz on that grid (200 ps)
  localparam real   T_LE_NS = 4.0;          // LE after the tone's start in bench switching

  // ---------------------------------------------------------------- control: fd_ctrl itself
  logic [4:0] l;
  logic [3:0] x;
  logic [2:0] t;
  fd_ctrl ctrl (.sclk(sclk), .sdi(sdi), .le(le), .rst_n(rst_n), .sdo(sdo), .l(l), .x(x), .t(t));

  // ---------------------------------------------------------------- matrix store
  // M[h] is a 2x2 complex matrix (mr real part, mi imaginary part). A block at table point k is
  // four matrices at h = blk(b, k) + LL, LR, RL, RR. Block numbers:
  localparam int SPDT_IN  = 0;    // + sel: common port on the left (chain input)
  localparam int SPDT_OUT = 2;    // + sel: common port on the right (chain output)
  localparam int DPDT     = 4;    // + 2 la + lb
  localparam int SECTION  = 8;    // + i
  localparam int ATTEN    = 13;   // + T: p on the left, q (RFB) on the right
  localparam int NBLK     = 21;
  localparam int LL = 0, LR = 1, RL = 2, RR = 3;
  localparam int SCR  = NBLK * NFMAX * 4;   // scratch matrices
  localparam int ACC  = SCR;                // one code's whole chain (4 matrices)
  localparam int NEW  = SCR + 4;            // a star product's result (4 matrices)
  localparam int T0   = SCR + 8;            // the star product's temporaries T0 ... T0 + 5
  localparam int CMB  = SCR + 15 + 4 * 62;  // after the 62 chain prefixes from SCR + 15 (PRE):
  localparam int CHN  = CMB + 4 * 682;      // the 682 prefixes of the block-state combinations;
  localparam int NM   = CHN + 4;            // the chain to RFB before the attenuator (combine_all)
  localparam int KX   = NFMAX - 1;          // table point kept free for a frequency off the grid

  // |x| of a real: $abs is an Icarus extension, so the model carries its own for other simulators
  function automatic real fabs(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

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
  // switching (switch.tab): each change of a switch block's state, its old and new weights
  localparam int NTR  = 70;            // spdt 0 1, spdt 1 0, the DPDT's 12 changes, the attenuator's 56
  localparam int NTAU = 1024;          // points of a change, at most
  real t_lx_ns, tau0_ns;
  int  ntau = 0;                       // 0: no switch.tab, no settling time
  real w_er [0:NTR-1][0:NTAU-1], w_ei [0:NTR-1][0:NTAU-1];
  real w_nr [0:NTR-1][0:NTAU-1], w_ni [0:NTR-1][0:NTAU-1];
  real w_fr [0:NTR-1][0:NTAU-1], w_fi [0:NTR-1][0:NTAU-1];   // the attenuator's feedthrough F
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
    if (n != 2 || np < 2 || np > 4 || nfr < 3 || nfr > NFMAX - 1)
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

  // ---------------------------------------------------------------- the 32 states (T = 0)
  real s21r [0:31][0:NFMAX-1], s21i [0:31][0:NFMAX-1];
  real s11r [0:31][0:NFMAX-1], s11i [0:31][0:NFMAX-1];
  real s22r [0:31][0:NFMAX-1], s22i [0:31][0:NFMAX-1];

  // The chain in every code at trim 0 at table point k. The chain up to section i depends on
  // bits D0 ... Di only, so it is formed once for each of their 2^(i+1) values (PRE, 62 block
  // sets) and each code's chain ends on its own prefix:
  //   P_0(D0)        = SPDT(D0) * S0
  //   P_i(D0 ... Di) = P_(i-1)(D0 ... D(i-1)) * DPDT(D(i-1), Di) * Si
  //   chain(code)    = P_4(D0 ... D4) * SPDT(D4) * ATT(0)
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
      star(ACC, ACC, blk(ATTEN, k));
      s21r[c][k] = mr[ACC + RL][0][0];  s21i[c][k] = mi[ACC + RL][0][0];
      s11r[c][k] = mr[ACC + LL][0][0];  s11i[c][k] = mi[ACC + LL][0][0];
      s22r[c][k] = mr[ACC + RR][0][0];  s22i[c][k] = mi[ACC + RR][0][0];
    end
  endtask

  // The chain of code c at trim t at table point k, block by block as the header writes it,
  // into ACC (S21 = Z_RL[0][0]): the same star products, in the same order, as cascade_all's, so
  // at t = 0 it gives s21r[c][k], s21i[c][k] to the last digit.
  task automatic chain_at(input int c, input int t, input int k);
    for (int h = 0; h < 4; h++) m_copy(ACC + h, blk(SPDT_IN + (c & 1), k) + h);
    for (int i = 0; i < 5; i++) begin
      star(ACC, ACC, blk(SECTION + i, k));
      if (i < 4) star(ACC, ACC, blk(DPDT + 2 * ((c >> i) & 1) + ((c >> (i + 1)) & 1), k));
    end
    star(ACC, ACC, blk(SPDT_OUT + ((c >> 4) & 1), k));
    star(ACC, ACC, blk(ATTEN + t, k));
  endtask

  // S21 of code c at trim t at table point k: the 32 codes' tables at t = 0, else joined here
  task automatic s21_of(input int c, input int t, input int k, output real re, output real im);
    if (t == 0) begin
      re = s21r[c][k]; im = s21i[c][k];
    end else begin
      chain_at(c, t, k);
      re = mr[ACC + RL][0][0]; im = mi[ACC + RL][0][0];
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

  // code c at trim t at 10 GHz: group delay (ps; DR8's difference, as gd_at), |S21| (dB) and
  // arg S21 (degrees)
  task automatic figures_10g(input int c, input int t, output real gd, output real mag_db,
                             output real ph_deg);
    real ar, ai, br, bi;
    s21_of(c, t, k_gd + 1, ar, ai);
    s21_of(c, t, k_gd - 1, br, bi);
    gd = -$atan2(ai * br - ar * bi, ar * br + ai * bi) / (2.0 * PI * (freq[k_gd+1] - freq[k_gd-1])) * 1e12;
    s21_of(c, t, k_gd, ar, ai);
    mag_db = db(ar, ai);
    ph_deg = deg(ar, ai);
  endtask

  // ---------------------------------------------------------------- off the grid
  // The 32 codes at trim 0 at a frequency f between two table points: every block taken linearly
  // between its two points into table point KX, then joined (cascade_all); S21 in s21r[c][KX],
  // s21i[c][KX].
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
  // S21 at 5 GHz of every combination of the six switch blocks' states, the attenuator at trim 0
  // after them, index
  //   v = sel_in + 2 st_0 + 8 st_1 + 32 st_2 + 128 st_3 + 512 sel_out,  st_i = 2 la + lb of DPDT i
  // (a code c is v = D0 + 2 (2 D0 + D1) + ... + 512 D4). Prefixes as in cascade_all: the chain up
  // to section i for each value of its low 1 + 2i bits (2, 8, 32, 128, 512 of them, from CMB).
  // With the attenuator at trim T after them, the index is v + 1024 T. A state s is a code and
  // its trim, s = c + 32 T.
  real comb_r [0:8191], comb_i [0:8191];

  function automatic int comb_of(input int s);
    int v, c;
    c = s & 31;
    v = (c & 1) + 512 * ((c >> 4) & 1) + 1024 * ((s >> 5) & 7);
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
    for (int v = 0; v < 1024; v++)
      for (int tr = 0; tr < 8; tr++) begin
        if (tr == 0) star(CHN, base[4] + 4 * (v & 511), blk(SPDT_OUT + (v >> 9), k_sw));
        star(ACC, CHN, blk(ATTEN + tr, k_sw));
        comb_r[v + 1024 * tr] = mr[ACC + RL][0][0];
        comb_i[v + 1024 * tr] = mi[ACC + RL][0][0];
      end
    for (int c = 0; c < 32; c++)                                    // the codes, as cascade_all has them
      if (fabs(comb_r[comb_of(c)] - s21r[c][k_sw]) + fabs(comb_i[comb_of(c)] - s21i[c][k_sw]) > 1e-9)
        $fatal(1, "fd_ttd_rnm: block combinations disagree with code %0d", c);
  endtask

  // Block b (0 SPDT in, 1..4 DPDT 0..3, 5 SPDT out, 6 the attenuator) of state s: its field in
  // comb_of's index
  function automatic int field_of(input int s, input int b);
    if (b == 0) return s & 1;
    if (b == 5) return 512 * ((s >> 4) & 1);
    if (b == 6) return 1024 * ((s >> 5) & 7);
    return (2 << (2 * (b - 1))) * (2 * ((s >> (b - 1)) & 1) + ((s >> b) & 1));
  endfunction

  // the state of block b (as field_of) in state s: sel of an SPDT, 2 la + lb of a DPDT, T
  function automatic int state_of(input int s, input int b);
    if (b == 0) return s & 1;
    if (b == 5) return (s >> 4) & 1;
    if (b == 6) return (s >> 5) & 7;
    return 2 * ((s >> (b - 1)) & 1) + ((s >> b) & 1);
  endfunction

  // switch.tab's change of block b from state f to state t (f != t)
  function automatic int change_of(input int b, input int f, input int t);
    if (b == 0 || b == 5) return f;
    if (b == 6) return 14 + 7 * f + (t > f ? t - 1 : t);
    return 2 + 3 * f + (t > f ? t - 1 : t);
  endfunction

  // the weights of change c at tau (ns after its control's mid-swing), linear between the
  // table's points; the table's first point before it, the new state alone after it
  task automatic w_at(input int c, input real tau, output real er, output real ei,
                      output real nr, output real ni);
    real x, u;
    int  k;
    x = (tau - tau0_ns) / DT_SW;
    if (x <= 0.0) begin
      er = w_er[c][0]; ei = w_ei[c][0]; nr = w_nr[c][0]; ni = w_ni[c][0];
    end else if (x >= ntau - 1) begin
      er = 0.0; ei = 0.0; nr = 1.0; ni = 0.0;
    end else begin
      k = $rtoi(x);
      u = x - k;
      er = w_er[c][k] + u * (w_er[c][k+1] - w_er[c][k]);
      ei = w_ei[c][k] + u * (w_ei[c][k+1] - w_ei[c][k]);
      nr = w_nr[c][k] + u * (w_nr[c][k+1] - w_nr[c][k]);
      ni = w_ni[c][k] + u * (w_ni[c][k+1] - w_ni[c][k]);
    end
  endtask

  // Delay at 5 GHz from the output of switch block b (as field_of) to RFB in code c, ns: the
  // chain's group delay (at trim 0, the attenuator in it) less that of the chain from RFA
  // through block b, each from its through entry at 5 GHz +- 50 MHz (DR8's difference); for the
  // SPDT out, the attenuator's delay in the chain. A block's change reaches RFB that much later.
  real down_ns [0:31][0:5];
  task automatic downstream_all();
    real pr0, pi0, pr1, pi1;
    int  lane, j;
    for (int c = 0; c < 32; c++)
      for (int b = 0; b < 6; b++) begin
        for (int q = 0; q < 2; q++) begin
          j = k_sw - 1 + 2 * q;
          for (int h = 0; h < 4; h++) m_copy(ACC + h, blk(SPDT_IN + (c & 1), j) + h);
          lane = c & 1;
          for (int i = 0; i < b && i < 4; i++) begin
            star(ACC, ACC, blk(SECTION + i, j));
            star(ACC, ACC, blk(DPDT + 2 * ((c >> i) & 1) + ((c >> (i + 1)) & 1), j));
            lane = (c >> (i + 1)) & 1;
          end
          if (b == 5) begin                                   // through section 4 and the SPDT out
            star(ACC, ACC, blk(SECTION + 4, j));
            star(ACC, ACC, blk(SPDT_OUT + ((c >> 4) & 1), j));
            lane = 0;
          end
          if (q == 0) begin pr0 = mr[ACC + RL][lane][0]; pi0 = mi[ACC + RL][lane][0]; end
          else begin pr1 = mr[ACC + RL][lane][0]; pi1 = mi[ACC + RL][lane][0]; end
        end
        down_ns[c][b] = gd_at(c, k_sw) * 1e-3
          + $atan2(pi1 * pr0 - pr1 * pi0, pr1 * pr0 + pi1 * pi0)
            / (2.0 * PI * (freq[k_sw + 1] - freq[k_sw - 1])) * 1e9;
        // under 0 by more than round-off (1e-9 ns) stops; round-off (a through block of no
        // delay) is 0
        if (down_ns[c][b] < -1e-9) $fatal(1, "fd_ttd_rnm: code %0d, block %0d: a delay to RFB under 0", c, b);
        if (down_ns[c][b] < 0.0) down_ns[c][b] = 0.0;
      end
  endtask

  // t_settle of a change of state (s = c + 32 T; equations in the header), ns after LE; 0 for no
  // change, NaN without switch.tab
  function automatic real settle_of(input int from, input int to);
    int  m, nmix, v_new, v, ring_k, ntot, k_last, idx;
    int  mv [0:6], tr [0:6], ce [0:6], cn [0:6];
    real ue [0:6], un [0:6], dmax, d;
    real er [0:6], ei [0:6], nr_ [0:6], ni_ [0:6];
    real wr [0:127], wi [0:127];                // S21 of the mixes; reduced block by block
    real mixr [0:127], mixi [0:127];
    real ringr [0:NWIN-1], ringi [0:NWIN-1];     // S21 over the last period
    real imgr [0:NWIN-1], imgi [0:NWIN-1];       // conj(S21) e^(-2jwu) over the last period
    real rot_c [0:9], rot_s [0:9];               // e^(-2jwu) on the grid: 10 ps turns it by 36 degrees
    real t, ph, sr_, si_, gr, gi, zr, zi, nr, ni, ar, ai, br, bi, dev, dev_last, dev_next, t_last;
    int  ta;                                    // the attenuator's change in switch.tab, or -1
    real fc, fs, fr, fi;
    if (ntau == 0) return 0.0 / 0.0;
    m = 0; dmax = 0.0;
    for (int b = 0; b < 7; b++)
      if (field_of(from, b) != field_of(to, b)) begin
        mv[m] = b;
        tr[m] = change_of(b, state_of(from, b), state_of(to, b));
        // each weight reaches RFB after the block's delay to it: the old state's on the old path,
        // the new state's on the new one. At grid step k (t = t_lx + tau0 + (k - 1) DT) the table
        // is read at k - 1 - d / DT = (k - 1 - c) + u, c = ceil(d / DT), u = c - d / DT.
        d = (b == 6) ? 0.0 : down_ns[from & 31][b] / DT_SW;
        ce[m] = $rtoi(d); if (ce[m] < d) ce[m]++; ue[m] = ce[m] - d;
        d = (b == 6) ? 0.0 : down_ns[to & 31][b] / DT_SW;
        cn[m] = $rtoi(d); if (cn[m] < d) cn[m]++; un[m] = cn[m] - d;
        if (ce[m] > dmax) dmax = ce[m];
        if (cn[m] > dmax) dmax = cn[m];
        m++;
      end
    if (m == 0) return 0.0;
    // the attenuator's feedthrough F (referred to its control's mid-swing) turned to this edge:
    // e^(-j w (T_LE + t_lx))
    ta = -1;
    for (int j = 0; j < m; j++) if (mv[j] == 6) ta = tr[j];
    ph = -2.0 * PI * F_SW * 1e-9 * (T_LE_NS + t_lx_ns);
    fc = $cos(ph); fs = $sin(ph);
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
    for (int i = 0; i < 10; i++) begin
      ph = -4.0 * PI * F_SW * 1e-9 * (T_LE_NS + t_lx_ns + tau0_ns + i * DT_SW);
      rot_c[i] = $cos(ph); rot_s[i] = $sin(ph);
    end
    // the period before the table's first point (steps k = 1 - NWIN ... 0): the old state
    sr_ = 0.0; si_ = 0.0; gr = 0.0; gi = 0.0;
    for (int i = 0; i < NWIN; i++) begin
      idx = (i + 10 * NWIN - NWIN) % 10;                 // (k - 1) mod 10 for k = i + 1 - NWIN
      ringr[i] = mixr[nmix - 1]; ringi[i] = mixi[nmix - 1];
      imgr[i] = ringr[i] * rot_c[idx] + ringi[i] * rot_s[idx];    // conj(S) e^(-2jwu)
      imgi[i] = ringr[i] * rot_s[idx] - ringi[i] * rot_c[idx];
      sr_ += ringr[i]; si_ += ringi[i]; gr += imgr[i]; gi += imgi[i];
    end
    t_last = -1.0; k_last = -2; dev_last = 0.0; dev_next = 0.0; ring_k = 0;
    ntot = ntau + NWIN + $rtoi(dmax) + 1;
    for (int k = 0; k <= ntot; k++) begin
      t = t_lx_ns + tau0_ns + (k - 1) * DT_SW;
      if (k > 0) begin
        // the moving blocks' weights, each at its own delay to RFB (w_at's rule, inline)
        for (int j = 0; j < m; j++) begin
          idx = k - 1 - ce[j];
          if (idx + ue[j] <= 0.0) begin er[j] = w_er[tr[j]][0]; ei[j] = w_ei[tr[j]][0]; end
          else if (idx + ue[j] >= ntau - 1) begin er[j] = 0.0; ei[j] = 0.0; end
          else begin
            er[j] = w_er[tr[j]][idx] + ue[j] * (w_er[tr[j]][idx + 1] - w_er[tr[j]][idx]);
            ei[j] = w_ei[tr[j]][idx] + ue[j] * (w_ei[tr[j]][idx + 1] - w_ei[tr[j]][idx]);
          end
          idx = k - 1 - cn[j];
          if (idx + un[j] <= 0.0) begin nr_[j] = w_nr[tr[j]][0]; ni_[j] = w_ni[tr[j]][0]; end
          else if (idx + un[j] >= ntau - 1) begin nr_[j] = 1.0; ni_[j] = 0.0; end
          else begin
            nr_[j] = w_nr[tr[j]][idx] + un[j] * (w_nr[tr[j]][idx + 1] - w_nr[tr[j]][idx]);
            ni_[j] = w_ni[tr[j]][idx] + un[j] * (w_ni[tr[j]][idx + 1] - w_ni[tr[j]][idx]);
          end
        end
        for (int a = 0; a < nmix; a++) begin wr[a] = mixr[a]; wi[a] = mixi[a]; end
        for (int j = m - 1; j >= 0; j--)                               // block mv[j]: new (n) or old (e)
          for (int a = 0; a < (1 << j); a++) begin
            ar = wr[a] * nr_[j] - wi[a] * ni_[j] + wr[a + (1 << j)] * er[j] - wi[a + (1 << j)] * ei[j];
            ai = wr[a] * ni_[j] + wi[a] * nr_[j] + wr[a + (1 << j)] * ei[j] + wi[a + (1 << j)] * er[j];
            wr[a] = ar; wi[a] = ai;
          end
        idx = (k - 1) % 10;
        br = wr[0] * rot_c[idx] + wi[0] * rot_s[idx];
        bi = wr[0] * rot_s[idx] - wi[0] * rot_c[idx];
        sr_ = sr_ - ringr[ring_k] + wr[0]; si_ = si_ - ringi[ring_k] + wi[0];
        gr = gr - imgr[ring_k] + br; gi = gi - imgi[ring_k] + bi;
        ringr[ring_k] = wr[0]; ringi[ring_k] = wi[0]; imgr[ring_k] = br; imgi[ring_k] = bi;
        ring_k = (ring_k + 1) % NWIN;
      end
      // Z conj(S21_new), Z = the period's S21 less its image, plus the attenuator's feedthrough
      // (the period's DFT, NWIN times its mean); its angle against 3 degrees
      ar = sr_ - gr; ai = si_ - gi;
      if (ta >= 0 && k >= 1 && k - 1 < ntau) begin
        fr = w_fr[ta][k - 1] * fc - w_fi[ta][k - 1] * fs;
        fi = w_fr[ta][k - 1] * fs + w_fi[ta][k - 1] * fc;
        ar += NWIN * fr; ai += NWIN * fi;
      end
      zr = ar * nr + ai * ni; zi = ai * nr - ar * ni;
      dev = (zr > 0.0) ? fabs($atan2(zi, zr)) * 180.0 / PI - 3.0 : 177.0;   // no signal: off
      if (dev > 0.0) begin t_last = t; k_last = k; dev_last = dev; dev_next = 0.0; end
      else if (k == k_last + 1) dev_next = dev;
    end
    if (t_last < -0.5) return 0.0;
    // to the crossing, linear between the last point off and the next one within 3 degrees
    return t_last + DT_SW * dev_last / (dev_last - dev_next);
  endfunction

  // the phase step at 5 GHz from one state (c + 32 T) to another, degrees in (-180, 180]
  function automatic real step_deg(input int from, input int to);
    real ar, ai, br, bi;
    ar = comb_r[comb_of(to)];   ai = comb_i[comb_of(to)];
    br = comb_r[comb_of(from)]; bi = comb_i[comb_of(from)];
    return $atan2(ai * br - ar * bi, ar * br + ai * bi) * 180.0 / PI;
  endfunction

  // ---------------------------------------------------------------- start: read, compute
  // DIR/switch.tab (format in the header) into w_er ... w_ni; without the file, ntau stays 0
  task automatic read_switch(input string dir);
    int fd, f, t, rf, rt, np;
    string key, kind, want;
    real dt, q0, q1, q2, q3;
    fd = $fopen({dir, "/switch.tab"}, "r");
    if (fd == 0) return;
    if ($fscanf(fd, "%s %e", key, t_lx_ns) != 2 || key != "t_lx_ns" || t_lx_ns < 0.0)
      $fatal(1, "fd_ttd_rnm: switch.tab: no t_lx_ns first");
    if ($fscanf(fd, "%s %e %e %d", key, tau0_ns, dt, np) != 4 || key != "grid")
      $fatal(1, "fd_ttd_rnm: switch.tab: no grid line");
    if (fabs(dt - DT_SW) > 1e-9 || np < NWIN || np > NTAU)
      $fatal(1, "fd_ttd_rnm: switch.tab: a grid of %g ns and %0d points, not %g ns and %0d to %0d",
             dt, np, DT_SW, NWIN, NTAU);
    for (int c = 0; c < NTR; c++) begin
      if (c < 2) begin want = "spdt"; f = c; t = 1 - c; end
      else if (c < 14) begin want = "dpdt"; f = (c - 2) / 3; t = (c - 2) % 3; if (t >= f) t++; end
      else begin want = "atten"; f = (c - 14) / 7; t = (c - 14) % 7; if (t >= f) t++; end
      if ($fscanf(fd, "%s %d %d", kind, rf, rt) != 3 || kind != want || rf != f || rt != t)
        $fatal(1, "fd_ttd_rnm: switch.tab: change %0d is not %s %0d %0d", c, want, f, t);
      for (int k = 0; k < np; k++) begin
        if ($fscanf(fd, "%e %e %e %e", q0, q1, q2, q3) != 4)
          $fatal(1, "fd_ttd_rnm: switch.tab: %s %0d %0d is short at point %0d", want, f, t, k);
        w_er[c][k] = q0; w_ei[c][k] = q1; w_nr[c][k] = q2; w_ni[c][k] = q3;
        w_fr[c][k] = 0.0; w_fi[c][k] = 0.0;
        if (c >= 14 && $fscanf(fd, "%e %e", q0, q1) != 2)
          $fatal(1, "fd_ttd_rnm: switch.tab: %s %0d %0d has no feedthrough at point %0d", want, f, t, k);
        if (c >= 14) begin w_fr[c][k] = q0; w_fi[c][k] = q1; end
      end
    end
    $fclose(fd);
    ntau = np;
  endtask

  initial begin
    string dir;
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
    for (int i = 0; i < 8; i++) read_block(dir, $sformatf("atten_t%0d", i), ATTEN + i, 0, -1, 1, -1);
    read_switch(dir);
    k_gd = point_at(F_GD);
    k_sw = point_at(F_SW);
    for (int k = 0; k < nf; k++) cascade_all(k);
    combine_all();
    downstream_all();
    ready = 1'b1;
  end

  // ---------------------------------------------------------------- outputs, on LE
  // The holding register moves L, X and t on the one LE edge; the state is read once all have
  // moved (#0). The DPDT tables exist for x = la ^ lb, the only states fd_ctrl makes. The
  // settling time is that of the delay change with the attenuator static at trim 0 (header); a
  // change of T gives none (NaN).
  int held = 0, held_t = 0;
  always @(l or x or t) begin
    #0;
    if (x !== (l[3:0] ^ l[4:1]) || $isunknown(t)) begin
      $error("fd_ttd_rnm: L = %b with X = %b and t = %b is no state of the tables", l, x, t);
      gd_ps = 0.0 / 0.0; s21_db = 0.0 / 0.0; s21_deg = 0.0 / 0.0; settle_ns = 0.0 / 0.0;
    end else begin
      wait (ready);
      settle_ns = settle_of(held + 32 * held_t, l + 32 * t);
      held      = l;
      held_t    = t;
      code      = l;
      trim      = t;
      figures_10g(l, t, gd_ps, s21_db, s21_deg);
    end
  end

endmodule
