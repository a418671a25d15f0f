// ============================================================================
// ankaline_model.sv
// Real-number model of the Ankaline filter and its front end
// ============================================================================

`timescale 1ns / 1ps

module ankaline_model (
    input  logic [4:0] code,
    input  logic       run,
    input  logic       det_enable,
    input  logic       sample_a,
    input  logic       sample_b,
    input  logic       cmp_clk,
    input  logic       swap,
    output logic       cmp_out
);

    // ------------------------------------------------------------ sizes
    localparam int  CODES     = 32;
    localparam int  NODES     = 6;
    localparam int  MAX_K     = 8;
    localparam int  MAX_H     = 2 * MAX_K + 1;
    localparam int  MAX_PORTS = 2;
    localparam int  MAX_SIDE  = MAX_PORTS * MAX_H;
    localparam int  MAX_SEG   = 400;
    localparam int  MAX_ROWS  = NODES * MAX_H;
    localparam int  MAX_TABLE = 64;
    localparam int  MAX_WAKE  = 256;
    localparam real PI        = 3.141592653589793;

    // Node numbers of the ladder
    localparam int RF_IN = 0, T1 = 1, NODE_A = 2, NODE_B = 3, T2 = 4, RF_OUT = 5;
    localparam int SHUNT = 0, TWOPORT = 1;

    // ------------------------------------------------------------ parameters
    // Read from the file named by +model=FILE, written by the block runs.
    int  paths;
    int  harmonics_k;
    real f0;
    real source_ohms;
    real coil_r, coil_l;
    real node_g[NODES], node_c[NODES];
    real preamp_cal_g, preamp_cal_c, preamp_run_g, preamp_run_c;
    real path_c[2];
    int  ports[2];
    int  segments[2];
    real seg_start[2][MAX_SEG], seg_length[2][MAX_SEG], seg_g[2][MAX_SEG];
    real bank_rs[CODES], bank_cs[CODES];
    real bank_outer_g[CODES], bank_outer_c[CODES], bank_mid_g[CODES], bank_mid_c[CODES];
    real pilot_v;
    int  table_size;
    real table_in[MAX_TABLE], table_level[MAX_TABLE];
    real comparator_offset;
    int  wake_size;
    real wake_since[MAX_WAKE], wake_error[MAX_WAKE];
    int  iv_size[2];
    real iv_v[2][MAX_TABLE], iv_i[2][MAX_TABLE];

    // ------------------------------------------------------------ results
    real loss_db[CODES];
    real amplitude[CODES];
    real level[CODES];
    int  notch_code;
    real level_now, det_a, det_b;
    real enabled_at;
    real worst_wake_error;

    // ------------------------------------------------------------ complex helpers
    function automatic real cre_div(input real ar, ai, br, bi);
        return (ar * br + ai * bi) / (br * br + bi * bi);
    endfunction

    function automatic real cim_div(input real ar, ai, br, bi);
        return (ai * br - ar * bi) / (br * br + bi * bi);
    endfunction

    // (exp(j w L) - 1) / (j w), or L at w = 0
    function automatic real ramp_re(input real w, length);
        return (w * w * length * length < 1e-24) ? length : $sin(w * length) / w;
    endfunction

    function automatic real ramp_im(input real w, length);
        return (w * w * length * length < 1e-24) ? 0.0 : (1.0 - $cos(w * length)) / w;
    endfunction

    // ------------------------------------------------------------ section admittance
    // One path's capacitor, reached from each of its ports through the
    // switch conductance of each segment, is solved exactly between the
    // segment edges for node voltages at the harmonics (1 + N k) f0 + offset.
    // The current that the path draws at each of those harmonics, per volt
    // of each, is the conversion matrix; the N paths in turn add up to N
    // times one path's matrix, because every harmonic pair differs by a
    // multiple of N. A resistive termination can be carried inside each
    // path, in series with its switch, where the section sits between
    // resistive ends (section_loss_db); the ladder passes 0.
    real conv_r[2][MAX_SIDE][MAX_SIDE], conv_i[2][MAX_SIDE][MAX_SIDE];
    real state_cr[MAX_SEG], state_ci[MAX_SEG];
    real state_dr[MAX_SEG][MAX_SIDE], state_di[MAX_SEG][MAX_SIDE];

    function automatic real omega(input int k, input real offset);
        return 2.0 * PI * ((1 + paths * (k - harmonics_k)) * f0 + offset);
    endfunction

    function automatic void section_admittance(input int section, input real offset,
                                               input real termination);
        int  h, p, s, side, row, col, k, kk, np;
        real cr, ci, dr[MAX_SIDE], di[MAX_SIDE];
        real a, decay, g, ts, len, w, wo, dw, cap, period;
        real pr, pi_, er, ei, tr, ti, qr, qi, xr[MAX_SIDE], xi[MAX_SIDE];
        real rot_r, rot_i, psi_r, psi_i, vr, vi, e_r, e_i, fr, fi;
        real ur, ui, sr, si, den_r, den_i;

        np     = ports[section];
        side   = np * (2 * harmonics_k + 1);
        cap    = path_c[section];
        period = 1.0 / f0;
        cr = 1.0;
        ci = 0.0;
        for (row = 0; row < side; row++) begin
            dr[row] = 0.0;
            di[row] = 0.0;
        end

        // forward across one period: v(t_s) = c x + d . U
        for (s = 0; s < segments[section]; s++) begin
            ts  = seg_start[section][s];
            len = seg_length[section][s];
            g   = seg_g[section][s] / (1.0 + seg_g[section][s] * termination);
            a   = np * g / cap;
            state_cr[s] = cr;
            state_ci[s] = ci;
            for (row = 0; row < side; row++) begin
                state_dr[s][row] = dr[row];
                state_di[s][row] = di[row];
            end
            decay = $exp(-a * len);
            cr = cr * decay;
            ci = ci * decay;
            for (row = 0; row < side; row++) begin
                dr[row] = dr[row] * decay;
                di[row] = di[row] * decay;
            end
            if (g > 0.0) begin
                for (k = 0; k <= 2 * harmonics_k; k++) begin
                    w = omega(k, offset);
                    // (exp(j w L) - exp(-a L)) / (a + j w), times exp(j w ts) g / C
                    pr = $cos(w * len) - decay;
                    pi_ = $sin(w * len);
                    tr = cre_div(pr, pi_, a, w);
                    ti = cim_div(pr, pi_, a, w);
                    qr = (tr * $cos(w * ts) - ti * $sin(w * ts)) * g / cap;
                    qi = (tr * $sin(w * ts) + ti * $cos(w * ts)) * g / cap;
                    for (p = 0; p < np; p++) begin
                        dr[p * (2 * harmonics_k + 1) + k] += qr;
                        di[p * (2 * harmonics_k + 1) + k] += qi;
                    end
                end
            end
        end

        // periodic state: v(T) = exp(j 2 pi offset T) v(0)
        den_r = $cos(2.0 * PI * offset * period) - cr;
        den_i = $sin(2.0 * PI * offset * period) - ci;
        for (row = 0; row < side; row++) begin
            xr[row] = cre_div(dr[row], di[row], den_r, den_i);
            xi[row] = cim_div(dr[row], di[row], den_r, den_i);
        end

        for (row = 0; row < side; row++)
            for (col = 0; col < side; col++) begin
                conv_r[section][row][col] = 0.0;
                conv_i[section][row][col] = 0.0;
            end

        // each port's current at each harmonic over the closed segments
        for (s = 0; s < segments[section]; s++) begin
            g = seg_g[section][s] / (1.0 + seg_g[section][s] * termination);
            if (g > 0.0) begin
                ts  = seg_start[section][s];
                len = seg_length[section][s];
                a   = np * g / cap;
                for (kk = 0; kk <= 2 * harmonics_k; kk++) begin
                    wo    = omega(kk, offset);
                    rot_r = $cos(wo * ts);
                    rot_i = -$sin(wo * ts);
                    // (1 - exp(-(a + j wo) L)) / (a + j wo)
                    pr    = 1.0 - $exp(-a * len) * $cos(wo * len);
                    pi_   = $exp(-a * len) * $sin(wo * len);
                    psi_r = cre_div(pr, pi_, a, wo);
                    psi_i = cim_div(pr, pi_, a, wo);
                    for (col = 0; col < side; col++) begin
                        k = col % (2 * harmonics_k + 1);
                        p = col / (2 * harmonics_k + 1);
                        w = omega(k, offset);
                        dw = w - wo;
                        e_r = ramp_re(dw, len);
                        e_i = ramp_im(dw, len);

                        // v(t_s) term
                        vr = state_cr[s] * xr[col] - state_ci[s] * xi[col] + state_dr[s][col];
                        vi = state_cr[s] * xi[col] + state_ci[s] * xr[col] + state_di[s][col];
                        tr = vr * rot_r - vi * rot_i;
                        ti = vr * rot_i + vi * rot_r;
                        sr = -(tr * psi_r - ti * psi_i);
                        si = -(tr * psi_i + ti * psi_r);

                        // driven term: rot g/C exp(j w ts) / (a + j w) (E - psi)
                        fr = $cos(w * ts);
                        fi = $sin(w * ts);
                        tr = fr * rot_r - fi * rot_i;
                        ti = fr * rot_i + fi * rot_r;
                        qr = cre_div(tr, ti, a, w) * g / cap;
                        qi = cim_div(tr, ti, a, w) * g / cap;
                        sr -= qr * (e_r - psi_r) - qi * (e_i - psi_i);
                        si -= qr * (e_i - psi_i) + qi * (e_r - psi_r);

                        for (h = 0; h < np; h++) begin
                            row = h * (2 * harmonics_k + 1) + kk;
                            ur = sr;
                            ui = si;
                            // the port's own voltage: exp(j dw ts) E
                            if (h == p) begin
                                ur += $cos(dw * ts) * e_r - $sin(dw * ts) * e_i;
                                ui += $cos(dw * ts) * e_i + $sin(dw * ts) * e_r;
                            end
                            conv_r[section][row][col] += paths * g / period * ur;
                            conv_i[section][row][col] += paths * g / period * ui;
                        end
                    end
                end
            end
        end
    endfunction

    // ------------------------------------------------------------ ladder
    // Node equations at every harmonic: the linear network is diagonal in
    // harmonics, and the sections couple them.
    real mat_r[MAX_ROWS][MAX_ROWS], mat_i[MAX_ROWS][MAX_ROWS];
    real rhs_r[MAX_ROWS], rhs_i[MAX_ROWS];

    function automatic void stamp(input int node_p, input int node_q, input int index, input int h,
                                  input real yr, yi);
        int rp, rq;
        rp = node_p * h + index;
        mat_r[rp][rp] += yr;
        mat_i[rp][rp] += yi;
        if (node_q >= 0) begin
            rq = node_q * h + index;
            mat_r[rq][rq] += yr;
            mat_i[rq][rq] += yi;
            mat_r[rp][rq] -= yr;
            mat_i[rp][rq] -= yi;
            mat_r[rq][rp] -= yr;
            mat_i[rq][rp] -= yi;
        end
    endfunction

    // ------------------------------------------------------------ chain solve
    // The nodes in their order RF_IN, T1, A, B, T2, RF_OUT couple only their
    // neighbours, and the coil nodes carry no section, so each harmonic of
    // T1 and T2 is folded into its two neighbours first. The chain RF_IN, A,
    // B, RF_OUT is then solved by block elimination, one h x h inverse a
    // node, which costs a few times less than eliminating the whole matrix.
    localparam int CHAIN = 4;
    int  chain_node[CHAIN] = '{RF_IN, NODE_A, NODE_B, RF_OUT};
    real inv_r[CHAIN][MAX_H][MAX_H], inv_i[CHAIN][MAX_H][MAX_H];
    real blk_r[MAX_H][MAX_H], blk_i[MAX_H][MAX_H];
    real mul_r[MAX_H][MAX_H], mul_i[MAX_H][MAX_H];
    real chain_r[CHAIN][MAX_H], chain_i[CHAIN][MAX_H];

    // inv[slot] = blk^-1 by Gauss-Jordan with partial pivoting; blk is lost
    function automatic void invert(input int slot, input int h);
        int  r, c, k, best;
        real big, mag, pr, pi_, fr, fi, tr, ti;
        for (r = 0; r < h; r++)
            for (c = 0; c < h; c++) begin
                inv_r[slot][r][c] = (r == c) ? 1.0 : 0.0;
                inv_i[slot][r][c] = 0.0;
            end
        for (k = 0; k < h; k++) begin
            best = k;
            big  = 0.0;
            for (r = k; r < h; r++) begin
                mag = blk_r[r][k] * blk_r[r][k] + blk_i[r][k] * blk_i[r][k];
                if (mag > big) begin
                    big  = mag;
                    best = r;
                end
            end
            if (big == 0.0)
                $fatal(1, "ankaline_model: singular node equations");
            if (best != k)
                for (c = 0; c < h; c++) begin
                    tr = blk_r[k][c]; blk_r[k][c] = blk_r[best][c]; blk_r[best][c] = tr;
                    ti = blk_i[k][c]; blk_i[k][c] = blk_i[best][c]; blk_i[best][c] = ti;
                    tr = inv_r[slot][k][c]; inv_r[slot][k][c] = inv_r[slot][best][c]; inv_r[slot][best][c] = tr;
                    ti = inv_i[slot][k][c]; inv_i[slot][k][c] = inv_i[slot][best][c]; inv_i[slot][best][c] = ti;
                end
            pr  = cre_div(1.0, 0.0, blk_r[k][k], blk_i[k][k]);
            pi_ = cim_div(1.0, 0.0, blk_r[k][k], blk_i[k][k]);
            // columns left of k hold the identity already
            for (c = k; c < h; c++) begin
                tr = blk_r[k][c] * pr - blk_i[k][c] * pi_;
                ti = blk_r[k][c] * pi_ + blk_i[k][c] * pr;
                blk_r[k][c] = tr;
                blk_i[k][c] = ti;
            end
            for (c = 0; c < h; c++) begin
                tr = inv_r[slot][k][c] * pr - inv_i[slot][k][c] * pi_;
                ti = inv_r[slot][k][c] * pi_ + inv_i[slot][k][c] * pr;
                inv_r[slot][k][c] = tr;
                inv_i[slot][k][c] = ti;
            end
            for (r = 0; r < h; r++)
                if (r != k && (blk_r[r][k] != 0.0 || blk_i[r][k] != 0.0)) begin
                    fr = blk_r[r][k];
                    fi = blk_i[r][k];
                    for (c = k; c < h; c++) begin
                        blk_r[r][c] -= fr * blk_r[k][c] - fi * blk_i[k][c];
                        blk_i[r][c] -= fr * blk_i[k][c] + fi * blk_r[k][c];
                    end
                    for (c = 0; c < h; c++) begin
                        inv_r[slot][r][c] -= fr * inv_r[slot][k][c] - fi * inv_i[slot][k][c];
                        inv_i[slot][r][c] -= fr * inv_i[slot][k][c] + fi * inv_r[slot][k][c];
                    end
                end
        end
    endfunction

    // Fold coil node t into its neighbours p and q, harmonic by harmonic
    function automatic void fold(input int t, input int p, input int q, input int h);
        int  i, x, y, nx[2];
        real dr, di, ar, ai, br, bi;
        nx[0] = p;
        nx[1] = q;
        for (i = 0; i < h; i++) begin
            dr = mat_r[t * h + i][t * h + i];
            di = mat_i[t * h + i][t * h + i];
            for (x = 0; x < 2; x++) begin
                // a = Y(x, t) / Y(t, t)
                ar = cre_div(mat_r[nx[x] * h + i][t * h + i], mat_i[nx[x] * h + i][t * h + i], dr, di);
                ai = cim_div(mat_r[nx[x] * h + i][t * h + i], mat_i[nx[x] * h + i][t * h + i], dr, di);
                for (y = 0; y < 2; y++) begin
                    br = mat_r[t * h + i][nx[y] * h + i];
                    bi = mat_i[t * h + i][nx[y] * h + i];
                    mat_r[nx[x] * h + i][nx[y] * h + i] -= ar * br - ai * bi;
                    mat_i[nx[x] * h + i][nx[y] * h + i] -= ar * bi + ai * br;
                end
                rhs_r[nx[x] * h + i] -= ar * rhs_r[t * h + i] - ai * rhs_i[t * h + i];
                rhs_i[nx[x] * h + i] -= ar * rhs_i[t * h + i] + ai * rhs_r[t * h + i];
            end
        end
    endfunction

    // Voltage of coil node t from its neighbours, after the chain is solved
    function automatic void unfold(input int t, input int p, input int q, input int h);
        int  i;
        real sr, si;
        for (i = 0; i < h; i++) begin
            sr = rhs_r[t * h + i];
            si = rhs_i[t * h + i];
            sr -= mat_r[t * h + i][p * h + i] * rhs_r[p * h + i] - mat_i[t * h + i][p * h + i] * rhs_i[p * h + i];
            si -= mat_r[t * h + i][p * h + i] * rhs_i[p * h + i] + mat_i[t * h + i][p * h + i] * rhs_r[p * h + i];
            sr -= mat_r[t * h + i][q * h + i] * rhs_r[q * h + i] - mat_i[t * h + i][q * h + i] * rhs_i[q * h + i];
            si -= mat_r[t * h + i][q * h + i] * rhs_i[q * h + i] + mat_i[t * h + i][q * h + i] * rhs_r[q * h + i];
            rhs_r[t * h + i] = cre_div(sr, si, mat_r[t * h + i][t * h + i], mat_i[t * h + i][t * h + i]);
            rhs_i[t * h + i] = cim_div(sr, si, mat_r[t * h + i][t * h + i], mat_i[t * h + i][t * h + i]);
        end
    endfunction

    // Solves the ladder; the answer replaces rhs.
    function automatic void solve_chain(input int h);
        int  k, r, c, j, now, prev, next;
        real ar, ai, sr, si;

        fold(T1, RF_IN, NODE_A, h);
        fold(T2, NODE_B, RF_OUT, h);

        // forward: S_k = D_k - L_k S_k-1^-1 U_k-1, y_k = r_k - L_k S_k-1^-1 y_k-1
        for (k = 0; k < CHAIN; k++) begin
            now = chain_node[k];
            for (r = 0; r < h; r++) begin
                for (c = 0; c < h; c++) begin
                    blk_r[r][c] = mat_r[now * h + r][now * h + c];
                    blk_i[r][c] = mat_i[now * h + r][now * h + c];
                end
                chain_r[k][r] = rhs_r[now * h + r];
                chain_i[k][r] = rhs_i[now * h + r];
            end
            if (k > 0) begin
                prev = chain_node[k - 1];
                // mul = L_k S_k-1^-1
                for (r = 0; r < h; r++)
                    for (c = 0; c < h; c++) begin
                        mul_r[r][c] = 0.0;
                        mul_i[r][c] = 0.0;
                    end
                for (r = 0; r < h; r++)
                    for (j = 0; j < h; j++) begin
                        ar = mat_r[now * h + r][prev * h + j];
                        ai = mat_i[now * h + r][prev * h + j];
                        if (ar != 0.0 || ai != 0.0)
                            for (c = 0; c < h; c++) begin
                                mul_r[r][c] += ar * inv_r[k - 1][j][c] - ai * inv_i[k - 1][j][c];
                                mul_i[r][c] += ar * inv_i[k - 1][j][c] + ai * inv_r[k - 1][j][c];
                            end
                    end
                for (r = 0; r < h; r++) begin
                    for (j = 0; j < h; j++) begin
                        for (c = 0; c < h; c++) begin
                            ar = mat_r[prev * h + j][now * h + c];
                            ai = mat_i[prev * h + j][now * h + c];
                            if (ar != 0.0 || ai != 0.0) begin
                                blk_r[r][c] -= mul_r[r][j] * ar - mul_i[r][j] * ai;
                                blk_i[r][c] -= mul_r[r][j] * ai + mul_i[r][j] * ar;
                            end
                        end
                        chain_r[k][r] -= mul_r[r][j] * chain_r[k - 1][j] - mul_i[r][j] * chain_i[k - 1][j];
                        chain_i[k][r] -= mul_r[r][j] * chain_i[k - 1][j] + mul_i[r][j] * chain_r[k - 1][j];
                    end
                end
            end
            invert(k, h);
        end

        // back: x_k = S_k^-1 (y_k - U_k x_k+1)
        for (k = CHAIN - 1; k >= 0; k--) begin
            now = chain_node[k];
            if (k < CHAIN - 1) begin
                next = chain_node[k + 1];
                for (r = 0; r < h; r++)
                    for (c = 0; c < h; c++) begin
                        ar = mat_r[now * h + r][next * h + c];
                        ai = mat_i[now * h + r][next * h + c];
                        if (ar != 0.0 || ai != 0.0) begin
                            chain_r[k][r] -= ar * rhs_r[next * h + c] - ai * rhs_i[next * h + c];
                            chain_i[k][r] -= ar * rhs_i[next * h + c] + ai * rhs_r[next * h + c];
                        end
                    end
            end
            for (r = 0; r < h; r++) begin
                sr = 0.0;
                si = 0.0;
                for (c = 0; c < h; c++) begin
                    sr += inv_r[k][r][c] * chain_r[k][c] - inv_i[k][r][c] * chain_i[k][c];
                    si += inv_r[k][r][c] * chain_i[k][c] + inv_i[k][r][c] * chain_r[k][c];
                end
                rhs_r[now * h + r] = sr;
                rhs_i[now * h + r] = si;
            end
        end
        unfold(T1, RF_IN, NODE_A, h);
        unfold(T2, NODE_B, RF_OUT, h);
    endfunction

    // Node voltages for a source of 1 V open circuit behind source_ohms at
    // rf_in. With switched = 0 every switch is open and only the
    // fundamental is kept; calibration = 1 puts the preamplifier's enabled
    // input on rf_in. The section matrices must be made for this offset.
    real volt_r[NODES], volt_i[NODES];

    function automatic void ladder(input int bank_code, input real offset, input bit switched,
                                   input bit calibration, input int driven = RF_IN);
        int  node, k, kk, h, size, row, col, p, q, nodes_of[2];
        real w, zr, zi, yr, yi, den;
        h    = switched ? 2 * harmonics_k + 1 : 1;
        size = NODES * h;
        for (row = 0; row < size; row++) begin
            rhs_r[row] = 0.0;
            rhs_i[row] = 0.0;
            for (col = 0; col < size; col++) begin
                mat_r[row][col] = 0.0;
                mat_i[row][col] = 0.0;
            end
        end

        for (kk = 0; kk < h; kk++) begin
            k = switched ? kk : harmonics_k;
            w = omega(k, offset);

            // terminations and fixed node loads
            stamp(RF_IN, -1, kk, h, 1.0 / source_ohms, 0.0);
            stamp(RF_OUT, -1, kk, h, 1.0 / source_ohms, 0.0);
            for (node = 0; node < NODES; node++)
                stamp(node, -1, kk, h, node_g[node], w * node_c[node]);
            if (calibration)
                stamp(RF_IN, -1, kk, h, preamp_cal_g, w * preamp_cal_c);
            else
                stamp(RF_IN, -1, kk, h, preamp_run_g, w * preamp_run_c);

            // banks: series Rs and Cs, shunts at each side
            zr  = bank_rs[bank_code];
            zi  = -1.0 / (w * bank_cs[bank_code]);
            den = zr * zr + zi * zi;
            yr  = zr / den;
            yi  = -zi / den;
            stamp(RF_IN, T1, kk, h, yr, yi);
            stamp(NODE_A, T1, kk, h, yr, yi);
            stamp(NODE_B, T2, kk, h, yr, yi);
            stamp(RF_OUT, T2, kk, h, yr, yi);
            stamp(RF_IN, -1, kk, h, bank_outer_g[bank_code], w * bank_outer_c[bank_code]);
            stamp(NODE_A, -1, kk, h, bank_outer_g[bank_code], w * bank_outer_c[bank_code]);
            stamp(NODE_B, -1, kk, h, bank_outer_g[bank_code], w * bank_outer_c[bank_code]);
            stamp(RF_OUT, -1, kk, h, bank_outer_g[bank_code], w * bank_outer_c[bank_code]);
            stamp(T1, -1, kk, h, 2.0 * bank_mid_g[bank_code], 2.0 * w * bank_mid_c[bank_code]);
            stamp(T2, -1, kk, h, 2.0 * bank_mid_g[bank_code], 2.0 * w * bank_mid_c[bank_code]);

            // coils
            den = coil_r * coil_r + w * w * coil_l * coil_l;
            stamp(T1, -1, kk, h, coil_r / den, -w * coil_l / den);
            stamp(T2, -1, kk, h, coil_r / den, -w * coil_l / den);
        end

        // switched sections
        if (switched) begin
            for (row = 0; row < h; row++)
                for (col = 0; col < h; col++) begin
                    mat_r[RF_IN * h + row][RF_IN * h + col]   += conv_r[SHUNT][row][col];
                    mat_i[RF_IN * h + row][RF_IN * h + col]   += conv_i[SHUNT][row][col];
                    mat_r[RF_OUT * h + row][RF_OUT * h + col] += conv_r[SHUNT][row][col];
                    mat_i[RF_OUT * h + row][RF_OUT * h + col] += conv_i[SHUNT][row][col];
                end
            nodes_of[0] = NODE_A;
            nodes_of[1] = NODE_B;
            for (p = 0; p < 2; p++)
                for (q = 0; q < 2; q++)
                    for (row = 0; row < h; row++)
                        for (col = 0; col < h; col++) begin
                            mat_r[nodes_of[p] * h + row][nodes_of[q] * h + col] +=
                                conv_r[TWOPORT][p * h + row][q * h + col];
                            mat_i[nodes_of[p] * h + row][nodes_of[q] * h + col] +=
                                conv_i[TWOPORT][p * h + row][q * h + col];
                        end
        end

        rhs_r[driven * h + (switched ? harmonics_k : 0)] = 1.0 / source_ohms;
        solve_chain(h);
        for (node = 0; node < NODES; node++) begin
            volt_r[node] = rhs_r[node * h + (switched ? harmonics_k : 0)];
            volt_i[node] = rhs_i[node * h + (switched ? harmonics_k : 0)];
        end
    endfunction

    // ------------------------------------------------------------ filter figures
    function automatic real magnitude_db(input real re, im);
        return 10.0 * $log10(re * re + im * im);
    endfunction

    // Insertion loss, -20 log |2 V(rf_out)|, with the sections made for offset
    function automatic real loss_at(input int bank_code, input real offset);
        ladder(bank_code, offset, 1'b1, 1'b0);
        return -magnitude_db(2.0 * volt_r[RF_OUT], 2.0 * volt_i[RF_OUT]);
    endfunction

    // Insertion loss and S11 = 2 V(rf_in) - 1 from one solve
    task automatic response_at(input int bank_code, input real offset,
                               output real loss, output real s11);
        ladder(bank_code, offset, 1'b1, 1'b0);
        loss = -magnitude_db(2.0 * volt_r[RF_OUT], 2.0 * volt_i[RF_OUT]);
        s11  = magnitude_db(2.0 * volt_r[RF_IN] - 1.0, 2.0 * volt_i[RF_IN]);
    endtask

    function automatic void sections(input real offset);
        section_admittance(SHUNT, offset, 0.0);
        section_admittance(TWOPORT, offset, 0.0);
    endfunction

    // One section alone between two terminations of source_ohms. The ends
    // sit inside the paths, so the voltage behind them holds only the
    // fundamental and no harmonic is cut off.
    function automatic real section_loss_db(input int section, input real offset);
        int  h, mid;
        real ends, er, ei, ur, ui;
        h   = 2 * harmonics_k + 1;
        mid = harmonics_k;
        if (section == SHUNT) begin
            ends = source_ohms / 2.0;
            section_admittance(SHUNT, offset, ends);
            er = 0.5;
            ur = er - ends * conv_r[SHUNT][mid][mid] * er;
            ui = -ends * conv_i[SHUNT][mid][mid] * er;
        end else begin
            ends = source_ohms;
            section_admittance(TWOPORT, offset, ends);
            ur = -ends * conv_r[TWOPORT][h + mid][mid];
            ui = -ends * conv_i[TWOPORT][h + mid][mid];
        end
        return -magnitude_db(2.0 * ur, 2.0 * ui);
    endfunction

    // ------------------------------------------------------------ notch and loss per code
    task automatic characterise();
        int c;
        sections(0.0);
        for (c = 0; c < CODES; c++) begin
            loss_db[c] = loss_at(c, 0.0);
            ladder(c, 0.0, 1'b0, 1'b1);
            amplitude[c] = pilot_v * $sqrt(volt_r[RF_IN] * volt_r[RF_IN] + volt_i[RF_IN] * volt_i[RF_IN]);
        end
        notch_code = 0;
        for (c = 1; c < CODES; c++)
            if (amplitude[c] < amplitude[notch_code])
                notch_code = c;
        for (c = 0; c < CODES; c++)
            level[c] = detector(amplitude[c]);
        level_now = level[code];
    endtask

    // ------------------------------------------------------------ front end
    // Held detector level against the preamplifier's input amplitude, by
    // straight lines between the block run's points and flat beyond them.
    function automatic real detector(input real input_v);
        int i;
        if (table_size == 0)
            return 0.0;
        if (input_v <= table_in[0])
            return table_level[0];
        for (i = 1; i < table_size; i++)
            if (input_v <= table_in[i])
                return table_level[i - 1] + (table_level[i] - table_level[i - 1])
                       * (input_v - table_in[i - 1]) / (table_in[i] - table_in[i - 1]);
        return table_level[table_size - 1];
    endfunction

    // The detector's output filter keeps a new code's level off the hold
    // capacitors for a few nanoseconds, so the level follows the code late.
    always @(code)
        level_now <= #5 (table_size > 0) ? level[code] : 0.0;

    always @(level_now or sample_a or det_enable)
        if (sample_a && det_enable)
            det_a = level_now;

    always @(level_now or sample_b or det_enable)
        if (sample_b && det_enable)
            det_b = level_now;

    // ------------------------------------------------------------ wake
    // After det_enable rises the detector output lies off its settled level
    // by the block run's curve against the time since. Each rise counts as a
    // wake from power-up. The curve is taken at the notch amplitude, where
    // the error is largest.
    function automatic real wake_offset(input real since_s);
        int i;
        if (wake_size == 0 || since_s > wake_since[wake_size - 1])
            return 0.0;
        if (since_s <= wake_since[0])
            return wake_error[0];
        for (i = 1; i < wake_size; i++)
            if (since_s <= wake_since[i])
                return wake_error[i - 1] + (wake_error[i] - wake_error[i - 1])
                       * (since_s - wake_since[i - 1]) / (wake_since[i] - wake_since[i - 1]);
        return 0.0;
    endfunction

    task automatic hold_error(output real error);
        error = wake_offset(1e-9 * ($realtime - enabled_at));
        if ((error < 0.0 ? -error : error) > worst_wake_error)
            worst_wake_error = error < 0.0 ? -error : error;
    endtask

    initial worst_wake_error = 0.0;

    always @(posedge det_enable)
        enabled_at = $realtime;

    always @(negedge sample_a) begin : hold_a
        real error;
        if (det_enable) begin
            hold_error(error);
            det_a = level_now + error;
        end
    end

    always @(negedge sample_b) begin : hold_b
        real error;
        if (det_enable) begin
            hold_error(error);
            det_b = level_now + error;
        end
    end

    // Direct firing compares det_a with det_b, swapped firing det_b with
    // det_a; the offset stays with the comparator's own inputs.
    always @(posedge cmp_clk)
        cmp_out <= swap ? (det_b - det_a > comparator_offset) : (det_a - det_b > comparator_offset);

    // ------------------------------------------------------------ out-of-band IIP3
    // Cubic term of each switch's current against its node voltage, by least
    // squares over +-0.2 V of the block run's curve.
    function automatic real cubic_term(input int section);
        int  i, r, c, k;
        real m[4][5], x, p, f;
        for (r = 0; r < 4; r++)
            for (c = 0; c < 5; c++)
                m[r][c] = 0.0;
        for (i = 0; i < iv_size[section]; i++) begin
            x = iv_v[section][i];
            if (x >= -0.2001 && x <= 0.2001)
                for (r = 0; r < 4; r++) begin
                    p = x ** r;
                    for (c = 0; c < 4; c++)
                        m[r][c] += p * (x ** c);
                    m[r][4] += p * iv_i[section][i];
                end
        end
        for (k = 0; k < 4; k++)
            for (r = 0; r < 4; r++)
                if (r != k) begin
                    f = m[r][k] / m[k][k];
                    for (c = 0; c < 5; c++)
                        m[r][c] -= f * m[k][c];
                end
        return m[3][4] / m[3][3];
    endfunction

    // Two blockers at offset and 2 offset put their third-order product on
    // f0. The whole blocker at each switched node is taken across its closed
    // switch, which bounds the swing from above, and the products of the
    // four nodes add in magnitude. Returns the input-referred IP3 in dBm.
    function automatic real oob_iip3_dbm(input int bank_code, input real offset);
        real near_r[NODES], near_i[NODES], far_r[NODES], far_i[NODES];
        real reach[NODES], a3[NODES], through, total, amp_sq;
        int  node;
        sections(offset);
        ladder(bank_code, offset, 1'b1, 1'b0);
        for (node = 0; node < NODES; node++) begin
            near_r[node] = volt_r[node];
            near_i[node] = volt_i[node];
        end
        sections(2.0 * offset);
        ladder(bank_code, 2.0 * offset, 1'b1, 1'b0);
        for (node = 0; node < NODES; node++) begin
            far_r[node] = volt_r[node];
            far_i[node] = volt_i[node];
        end

        // in-band transfer from a current at each switched node to rf_out
        sections(0.0);
        ladder(bank_code, 0.0, 1'b1, 1'b0);
        through = $sqrt(volt_r[RF_OUT] ** 2 + volt_i[RF_OUT] ** 2);
        for (node = 0; node < NODES; node++) begin
            reach[node] = 0.0;
            if (node != T1 && node != T2) begin
                ladder(bank_code, 0.0, 1'b1, 1'b0, node);
                reach[node] = source_ohms * $sqrt(volt_r[RF_OUT] ** 2 + volt_i[RF_OUT] ** 2);
            end
        end

        a3[RF_IN]  = cubic_term(SHUNT);
        a3[RF_OUT] = cubic_term(SHUNT);
        a3[NODE_A] = cubic_term(TWOPORT);
        a3[NODE_B] = cubic_term(TWOPORT);
        a3[T1]     = 0.0;
        a3[T2]     = 0.0;

        // product current per volt cubed of source, at each node
        total = 0.0;
        for (node = 0; node < NODES; node++)
            total += reach[node] * 0.75 * (a3[node] < 0.0 ? -a3[node] : a3[node])
                     * (near_r[node] ** 2 + near_i[node] ** 2)
                     * $sqrt(far_r[node] ** 2 + far_i[node] ** 2);
        // in-band output per volt of source equals the product at amp_sq
        amp_sq = through / total;
        return 10.0 * $log10(amp_sq / (8.0 * source_ohms) / 1e-3);
    endfunction

    // ------------------------------------------------------------ parameter file
    task automatic load(input string path);
        int    fd, n, i, s, section, c;
        string key;
        reg    [8*512:1] line;
        real   v1, v2, v3, v4, v5, v6;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "ankaline_model: cannot open %s", path);
        table_size = 0;
        wake_size = 0;
        segments[0] = 0;
        segments[1] = 0;
        iv_size[0] = 0;
        iv_size[1] = 0;
        for (i = 0; i < NODES; i++) begin
            node_g[i] = 0.0;
            node_c[i] = 0.0;
        end
        for (c = 0; c < CODES; c++)
            bank_cs[c] = 0.0;
        ports[SHUNT]   = 1;
        ports[TWOPORT] = 2;
        paths          = 0;
        harmonics_k    = 6;

        while ($fscanf(fd, "%s", key) == 1) begin
            if (key.substr(0, 0) == "#") begin
                n = $fgets(line, fd);
            end else if (key == "paths") begin
                n = $fscanf(fd, "%d", paths);
            end else if (key == "harmonics") begin
                n = $fscanf(fd, "%d", harmonics_k);
            end else if (key == "f0_hz") begin
                n = $fscanf(fd, "%f", f0);
            end else if (key == "source_ohms") begin
                n = $fscanf(fd, "%f", source_ohms);
            end else if (key == "coil") begin
                n = $fscanf(fd, "%f %f", coil_r, coil_l);
            end else if (key == "node") begin
                n = $fscanf(fd, "%d %f %f", i, v1, v2);
                node_g[i] = v1;
                node_c[i] = v2;
            end else if (key == "preamp_calibration") begin
                n = $fscanf(fd, "%f %f", preamp_cal_g, preamp_cal_c);
            end else if (key == "preamp_run") begin
                n = $fscanf(fd, "%f %f", preamp_run_g, preamp_run_c);
            end else if (key == "path_shunt") begin
                n = $fscanf(fd, "%f", v1);
                path_c[SHUNT] = v1;
            end else if (key == "path_twoport") begin
                n = $fscanf(fd, "%f", v1);
                path_c[TWOPORT] = v1;
            end else if (key == "bank") begin
                n = $fscanf(fd, "%d %f %f %f %f %f %f", c, v1, v2, v3, v4, v5, v6);
                bank_rs[c]      = v1;
                bank_cs[c]      = v2;
                bank_outer_g[c] = v3;
                bank_outer_c[c] = v4;
                bank_mid_g[c]   = v5;
                bank_mid_c[c]   = v6;
            end else if (key == "switch_shunt" || key == "switch_twoport") begin
                section = key == "switch_shunt" ? SHUNT : TWOPORT;
                n = $fscanf(fd, "%d", i);
                segments[section] = i;
                if (segments[section] > MAX_SEG)
                    $fatal(1, "ankaline_model: %0d segments, at most %0d", segments[section], MAX_SEG);
                for (s = 0; s < segments[section]; s++) begin
                    n = $fscanf(fd, "%f %f %f", v1, v2, v3);
                    if (n != 3)
                        $fatal(1, "ankaline_model: %s segment %0d is short", key, s);
                    seg_start[section][s]  = v1;
                    seg_length[section][s] = v2;
                    seg_g[section][s]      = v3;
                end
            end else if (key == "pilot_v") begin
                n = $fscanf(fd, "%f", pilot_v);
            end else if (key == "detector") begin
                n = $fscanf(fd, "%d", table_size);
                if (table_size > MAX_TABLE)
                    $fatal(1, "ankaline_model: detector table of %0d points", table_size);
                for (i = 0; i < table_size; i++) begin
                    n = $fscanf(fd, "%f %f", v1, v2);
                    table_in[i]    = v1;
                    table_level[i] = v2;
                end
            end else if (key == "wake") begin
                n = $fscanf(fd, "%d", wake_size);
                if (wake_size > MAX_WAKE)
                    $fatal(1, "ankaline_model: wake curve of %0d points", wake_size);
                for (i = 0; i < wake_size; i++) begin
                    n = $fscanf(fd, "%f %f", v1, v2);
                    if (n != 2)
                        $fatal(1, "ankaline_model: wake point %0d is short", i);
                    if (i > 0 && v1 <= wake_since[i - 1])
                        $fatal(1, "ankaline_model: wake point %0d does not follow the one before", i);
                    wake_since[i] = v1;
                    wake_error[i] = v2;
                end
            end else if (key == "comparator_offset_v") begin
                n = $fscanf(fd, "%f", comparator_offset);
            end else if (key == "iv_shunt" || key == "iv_twoport") begin
                section = key == "iv_shunt" ? SHUNT : TWOPORT;
                n = $fscanf(fd, "%d", s);
                iv_size[section] = s;
                for (i = 0; i < iv_size[section]; i++) begin
                    n = $fscanf(fd, "%f %f", v1, v2);
                    iv_v[section][i] = v1;
                    iv_i[section][i] = v2;
                end
            end else begin
                $fatal(1, "ankaline_model: unknown key %s in %s", key, path);
            end
            if (n < 1)
                $fatal(1, "ankaline_model: no value after %s in %s", key, path);
        end
        $fclose(fd);

        if (paths < 1 || f0 <= 0.0 || source_ohms <= 0.0)
            $fatal(1, "ankaline_model: %s lacks paths, f0_hz or source_ohms", path);
        if (harmonics_k > MAX_K || NODES * (2 * harmonics_k + 1) > MAX_ROWS)
            $fatal(1, "ankaline_model: %0d harmonics, at most %0d", harmonics_k, MAX_K);
        if (segments[SHUNT] == 0 || segments[TWOPORT] == 0)
            $fatal(1, "ankaline_model: %s lacks a switch waveform", path);
        for (c = 0; c < CODES; c++)
            if (bank_cs[c] <= 0.0)
                $fatal(1, "ankaline_model: %s lacks bank code %0d", path, c);
    endtask

endmodule
