// ------------------------------------------------------------------------------
// jab_model.sv  real-number model of the harvester and its sensing
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module jab_model #(
    parameter int  NP_MAX = 16,
    parameter int  NV_MAX = 16,
    parameter int  NX_MAX = 16,
    parameter int  NC_MAX = 64,
    parameter real DT_NS  = 20.0
) (
    input  logic [2:0] ser,
    input  logic [2:0] parh,
    input  logic [2:0] parl,
    input  logic       strobe,
    input  logic       hold,
    output logic       pg_raw,
    output logic       up_raw
);

    // ---------------------------------------------------------------------------
    // Parameters of the corner, from the block benches
    // ---------------------------------------------------------------------------
    real frf, l_match, r_match, r_source, c_out, r_div, v_ref;
    real tau40, tau22, tau20;
    real r_parl;

    int  np, nv;
    real grid_vp [0:NP_MAX-1];
    real grid_v  [0:NV_MAX-1];
    // The output current and the in-phase rf current rise about tenfold over one
    // grid step near the knee, so they are kept as ln(i + I_ZERO) and interpolated
    // there. Reverse currents below I_FLOOR are taken as I_FLOOR.
    localparam real I_ZERO  = 1.0e-9;
    localparam real I_FLOOR = -0.5e-9;
    real i_out   [0:1][0:NP_MAX-1][0:NV_MAX-1];   // kind 0 bottom, 1 raised; logs
    real i_re    [0:1][0:NP_MAX-1][0:NV_MAX-1];   // logs
    real i_im    [0:1][0:NP_MAX-1][0:NV_MAX-1];

    int  nx;
    int  node_grp  [0:NX_MAX-1];
    real node_vout [0:NX_MAX-1];
    real node_iout [0:NX_MAX-1];
    real extra_vp [0:NX_MAX-1];
    real extra_g  [0:NX_MAX-1];
    real extra_c  [0:NX_MAX-1];

    int  nc;
    real clamp_v [0:NC_MAX-1];
    real clamp_i [0:NC_MAX-1];

    int  nso, nsn;
    real ser_vout [0:7];
    real ser_frac [0:7];
    real ser_r    [0:7][0:7];
    real parh_r   [0:7];

    // ---------------------------------------------------------------------------
    // Stimulus, set by the bench
    // ---------------------------------------------------------------------------
    real p_dbm    = -100.0;
    real r_load   = 1.0e6;
    real off_pg   = 0.0;
    real off_up   = 0.0;

    // ---------------------------------------------------------------------------
    // State
    // ---------------------------------------------------------------------------
    real vout = 0.0;
    real vp   = 0.05;
    real t40 = 0.0, t22 = 0.0, t20 = 0.0, h22 = 0.0;
    real i_array, i_clamp;
    real v_bottom [0:7];
    real v_raised [0:7];
    real r_group  [0:7];
    real voc_group[0:7];
    real i_group  [0:7];
    real voc_array, r_array;
    int  n_series, m_groups;
    logic loaded = 1'b0;

    // ---------------------------------------------------------------------------
    // Reading the parameter file
    // ---------------------------------------------------------------------------
    // Records are "key count value..."; each key must come in this order.
    // Icarus reads %s into a vector, not into a string.
    int  fd;
    logic [8*32-1:0] key;

    task automatic expect_key(input logic [8*32-1:0] want, output int count);
        int got;
        got = $fscanf(fd, "%s %d", key, count);
        if (got != 2 || key != want) begin
            $display("model: parameter file: expected %s, read '%s'", want, key);
            $fatal(1);
        end
    endtask

    task automatic read_real(output real value);
        int got;
        got = $fscanf(fd, "%f", value);
        if (got != 1) begin
            $display("model: parameter file: number missing after %s", key);
            $fatal(1);
        end
    endtask

    task automatic read_scalar(input logic [8*32-1:0] want, output real value);
        int count;
        expect_key(want, count);
        if (count != 1) begin
            $display("model: parameter file: %s must hold one value", want);
            $fatal(1);
        end
        read_real(value);
    endtask

    task automatic read_table(input logic [8*32-1:0] want, input int kind, input int which);
        int count;
        real value;
        expect_key(want, count);
        if (count != np * nv) begin
            $display("model: parameter file: %s holds %0d values, not %0d", want, count, np * nv);
            $fatal(1);
        end
        for (int p = 0; p < np; p++)
            for (int v = 0; v < nv; v++) begin
                read_real(value);
                case (which)
                    0: i_out[kind][p][v] = $ln(((value < I_FLOOR) ? I_FLOOR : value) + I_ZERO);
                    1: i_re[kind][p][v]  = $ln(((value < I_FLOOR) ? I_FLOOR : value) + I_ZERO);
                    default: i_im[kind][p][v] = value;
                endcase
            end
    endtask

    // An array element with an automatic index, given as a task's output, crashes
    // vvp 13, so every element is read through value.
    task automatic load(input string path);
        int count;
        real value;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("model: cannot open %s", path);
            $fatal(1);
        end

        // leading comment lines
        forever begin
            count = $fgetc(fd);
            if (count != "#") begin
                if (count != -1) count = $ungetc(count, fd);
                break;
            end
            while (count != "\n" && count != -1) count = $fgetc(fd);
        end

        // match, output and sensing
        read_scalar("frf", frf);
        read_scalar("l_match", l_match);
        read_scalar("r_match", r_match);
        read_scalar("r_source", r_source);
        read_scalar("c_out", c_out);
        read_scalar("r_div", r_div);
        read_scalar("v_ref", v_ref);
        read_scalar("tau40", tau40);
        read_scalar("tau22", tau22);
        read_scalar("tau20", tau20);

        // stage tables
        expect_key("grid_vp", np);
        if (np < 2 || np > NP_MAX) $fatal(1, "model: grid_vp size %0d", np);
        for (int p = 0; p < np; p++) begin read_real(value); grid_vp[p] = value; end
        expect_key("grid_v", nv);
        if (nv < 2 || nv > NV_MAX) $fatal(1, "model: grid_v size %0d", nv);
        for (int v = 0; v < nv; v++) begin read_real(value); grid_v[v] = value; end
        read_table("bottom_iout", 0, 0);
        read_table("bottom_irf_re", 0, 1);
        read_table("bottom_irf_im", 0, 2);
        read_table("raised_iout", 1, 0);
        read_table("raised_irf_re", 1, 1);
        read_table("raised_irf_im", 1, 2);

        // rf node as measured on the drawn core, (grouping, peak, Vout, G, C, array
        // current) a point
        expect_key("rfnode", count);
        nx = count / 6;
        if (count != 6 * nx || nx < 1 || nx > NX_MAX) $fatal(1, "model: rfnode holds %0d values", count);
        for (int k = 0; k < nx; k++) begin
            read_real(value); node_grp[k]  = int'(value);
            read_real(value); extra_vp[k]  = value;
            read_real(value); node_vout[k] = value;
            read_real(value); extra_g[k]   = value;
            read_real(value); extra_c[k]   = value;
            read_real(value); node_iout[k] = value;
        end

        // clamp
        expect_key("clamp", count);
        nc = count / 2;
        if (count != 2 * nc || nc < 2 || nc > NC_MAX) $fatal(1, "model: clamp holds %0d values", count);
        for (int k = 0; k < nc; k++) begin
            begin read_real(value); clamp_v[k] = value; end
            begin read_real(value); clamp_i[k] = value; end
        end

        // switches
        read_scalar("r_parl", r_parl);
        expect_key("ser_vout", nso);
        if (nso < 1 || nso > 8) $fatal(1, "model: ser_vout size %0d", nso);
        for (int k = 0; k < nso; k++) begin read_real(value); ser_vout[k] = value; end
        expect_key("ser_frac", nsn);
        if (nsn < 1 || nsn > 8) $fatal(1, "model: ser_frac size %0d", nsn);
        for (int k = 0; k < nsn; k++) begin read_real(value); ser_frac[k] = value; end
        expect_key("ser_r", count);
        if (count != nso * nsn) $fatal(1, "model: ser_r holds %0d values", count);
        for (int a = 0; a < nso; a++)
            for (int b = 0; b < nsn; b++) begin read_real(value); ser_r[a][b] = value; end
        expect_key("parh_r", count);
        if (count != nso) $fatal(1, "model: parh_r holds %0d values, not one a ser_vout", count);
        for (int a = 0; a < nso; a++) begin read_real(value); parh_r[a] = value; end

        expect_key("end", count);
        $fclose(fd);
        outside_stages();
        loaded = 1'b1;
        $display("model: loaded %s", path);
    endtask

    // ---------------------------------------------------------------------------
    // Interpolation
    // ---------------------------------------------------------------------------
    // Bilinear in the tables, held at the edges.
    function automatic int segment(input real x, input int n, input int which);
        int k;
        k = 0;
        for (int j = 0; j < n - 1; j++)
            if (x >= ((which == 0) ? grid_vp[j] : grid_v[j])) k = j;
        return (k > n - 2) ? n - 2 : k;
    endfunction

    function automatic real frac(input real x, input real lo, input real hi);
        real f;
        f = (x - lo) / (hi - lo);
        return (f < 0.0) ? 0.0 : (f > 1.0) ? 1.0 : f;
    endfunction

    function automatic real stage_table(input int kind, input int which, input real x_vp, input real x_v);
        int  p, v;
        real fp, fv, a, b, c, d;
        p  = segment(x_vp, np, 0);
        v  = segment(x_v, nv, 1);
        fp = frac(x_vp, grid_vp[p], grid_vp[p+1]);
        fv = frac(x_v, grid_v[v], grid_v[v+1]);
        case (which)
            0: begin a = i_out[kind][p][v]; b = i_out[kind][p][v+1];
                     c = i_out[kind][p+1][v]; d = i_out[kind][p+1][v+1]; end
            1: begin a = i_re[kind][p][v]; b = i_re[kind][p][v+1];
                     c = i_re[kind][p+1][v]; d = i_re[kind][p+1][v+1]; end
            default: begin a = i_im[kind][p][v]; b = i_im[kind][p][v+1];
                     c = i_im[kind][p+1][v]; d = i_im[kind][p+1][v+1]; end
        endcase
        fp = (1.0 - fp) * ((1.0 - fv) * a + fv * b) + fp * ((1.0 - fv) * c + fv * d);
        return (which == 2) ? fp : $exp(fp) - I_ZERO;
    endfunction

    // Stage output current against its voltage at the present rf peak, as logs.
    real curve [0:1][0:NV_MAX-1];

    task automatic make_curves(input real x_vp);
        for (int kind = 0; kind < 2; kind++)
            for (int v = 0; v < nv; v++)
                curve[kind][v] = $ln(stage_table(kind, 0, x_vp, grid_v[v]) + I_ZERO);
    endtask

    function automatic real current_at(input int kind, input int v);
        return $exp(curve[kind][v]) - I_ZERO;
    endfunction

    // Voltage at which a stage delivers current i, and its slope dv/di there.
    // The current falls with the voltage; beyond the grid the end segment is extended.
    task automatic stage_voltage(input int kind, input real i, output real v, output real dvdi);
        int  k;
        real la, lb, li, dvdl;
        li = $ln(((i < I_FLOOR) ? I_FLOOR : i) + I_ZERO);
        k = 0;
        for (int j = 0; j < nv - 1; j++)
            if (curve[kind][j] >= li) k = j;
        la = curve[kind][k];
        lb = curve[kind][k+1];
        if (la - lb < 1e-9) lb = la - 1e-9;
        dvdl = (grid_v[k+1] - grid_v[k]) / (lb - la);
        v    = grid_v[k] + (li - la) * dvdl;
        dvdi = dvdl / (((i < I_FLOOR) ? I_FLOOR : i) + I_ZERO);
    endtask

    function automatic real lookup1(input real x, input int n, input int which);
        // which 0: clamp current, 1: parh resistance against Vout
        int  k;
        real xa, xb, ya, yb;
        k = 0;
        for (int j = 0; j < n - 1; j++)
            if (x >= ((which == 0) ? clamp_v[j] : ser_vout[j])) k = j;
        if (n == 1) return parh_r[0];
        if (k > n - 2) k = n - 2;
        xa = (which == 0) ? clamp_v[k] : ser_vout[k];
        xb = (which == 0) ? clamp_v[k+1] : ser_vout[k+1];
        ya = (which == 0) ? clamp_i[k] : parh_r[k];
        yb = (which == 0) ? clamp_i[k+1] : parh_r[k+1];
        return ya + frac(x, xa, xb) * (yb - ya);
    endfunction

    function automatic real series_r(input real v_out, input real level);
        int  a, b;
        real fa, fb, r0, r1;
        a = 0;
        for (int j = 0; j < nso - 1; j++) if (v_out >= ser_vout[j]) a = j;
        b = 0;
        for (int j = 0; j < nsn - 1; j++) if (level >= ser_frac[j]) b = j;
        if (nso == 1 || nsn == 1) return ser_r[0][0];
        if (a > nso - 2) a = nso - 2;
        if (b > nsn - 2) b = nsn - 2;
        fa = frac(v_out, ser_vout[a], ser_vout[a+1]);
        fb = frac(level, ser_frac[b], ser_frac[b+1]);
        r0 = ser_r[a][b]   + fb * (ser_r[a][b+1]   - ser_r[a][b]);
        r1 = ser_r[a+1][b] + fb * (ser_r[a+1][b+1] - ser_r[a+1][b]);
        return r0 + fa * (r1 - r0);
    endfunction

    function automatic real extra(input real x_vp, input int which);
        int k;
        k = 0;
        if (nx == 1) return (which == 0) ? extra_g[0] : extra_c[0];
        for (int j = 0; j < nx - 1; j++) if (x_vp >= extra_vp[j]) k = j;
        if (k > nx - 2) k = nx - 2;
        if (which == 0)
            return extra_g[k] + frac(x_vp, extra_vp[k], extra_vp[k+1]) * (extra_g[k+1] - extra_g[k]);
        return extra_c[k] + frac(x_vp, extra_vp[k], extra_vp[k+1]) * (extra_c[k+1] - extra_c[k]);
    endfunction

    // ---------------------------------------------------------------------------
    // Array: n stages in series by m groups
    // ---------------------------------------------------------------------------
    // The series switches, and the parallel ones of every group but the end ones,
    // add to each group's resistance. A group's current is the one at which its
    // bottom stage and n-1 raised stages, less the drop across its switches, give Vout.
    function automatic real switch_r(input int group, input real v_out);
        real r;
        r = 0.0;
        for (int j = 1; j < n_series; j++)
            r += series_r(v_out, real'(j) / real'(n_series));
        if (group > 0)            r += r_parl;
        if (group < m_groups - 1) r += lookup1(v_out, nso, 1);
        return r;
    endfunction

    // The groups between the end ones are alike, so one stands for them all.
    task automatic solve_groups(input real v_out);
        real lo, hi, mid, vb, vr, db, dr, rs, total;
        i_array = 0.0;
        for (int g = 0; g < m_groups; g++) begin
            if (g > 1 && g < m_groups - 1) begin
                i_group[g]   = i_group[1];
                v_bottom[g]  = v_bottom[1];
                v_raised[g]  = v_raised[1];
                r_group[g]   = r_group[1];
                voc_group[g] = voc_group[1];
            end else begin
                rs = switch_r(g, v_out);

                // Current bracket: from the most the bottom stage gives at 0 V down to the least.
                hi = current_at(0, 0);
                lo = I_FLOOR;
                for (int it = 0; it < 40; it++) begin
                    mid = 0.5 * (lo + hi);
                    stage_voltage(0, mid, vb, db);
                    stage_voltage(1, mid, vr, dr);
                    total = vb + (n_series - 1) * vr - mid * rs;
                    if (total > v_out) lo = mid; else hi = mid;
                end
                i_group[g] = 0.5 * (lo + hi);
                stage_voltage(0, i_group[g], vb, db);
                stage_voltage(1, i_group[g], vr, dr);
                v_bottom[g]  = vb;
                v_raised[g]  = vr;
                r_group[g]   = -db - (n_series - 1) * dr + rs;
                voc_group[g] = v_out + i_group[g] * r_group[g];
            end
            i_array += i_group[g];
        end
    endtask

    // Thevenin of the whole array at the operating point.
    task automatic thevenin();
        real g_sum, i_sum;
        g_sum = 0.0;
        i_sum = 0.0;
        for (int g = 0; g < m_groups; g++) begin
            g_sum += 1.0 / r_group[g];
            i_sum += voc_group[g] / r_group[g];
        end
        r_array   = 1.0 / g_sum;
        voc_array = i_sum * r_array;
    endtask

    // ---------------------------------------------------------------------------
    // rf node: source, match and the array's admittance
    // ---------------------------------------------------------------------------
    real y_re, y_im;

    // Below the grid the stages keep the admittance of its lowest peak.
    task automatic stage_admittance(input real rf_vp);
        real x_vp;
        x_vp = (rf_vp < grid_vp[0]) ? grid_vp[0] : rf_vp;
        y_re = 0.0;
        y_im = 0.0;
        for (int g = 0; g < m_groups; g++) begin
            y_re += (stage_table(0, 1, x_vp, v_bottom[g]) + (n_series - 1) * stage_table(1, 1, x_vp, v_raised[g])) / x_vp;
            y_im += (stage_table(0, 2, x_vp, v_bottom[g]) + (n_series - 1) * stage_table(1, 2, x_vp, v_raised[g])) / x_vp;
        end
    endtask

    task automatic admittance(input real rf_vp);
        stage_admittance(rf_vp);
        y_re += extra(rf_vp, 0);
        y_im += 2.0 * 3.14159265358979 * frf * extra(rf_vp, 1);
    endtask

    // Peak of rf for the present admittance: emf * Z / (Zsource + Z).
    function automatic real rf_peak(input real emf);
        real w, mag2, z_re, z_im, s_re, s_im, num2, den2;
        w    = 2.0 * 3.14159265358979 * frf;
        mag2 = y_re * y_re + y_im * y_im;
        z_re = y_re / mag2;
        z_im = -y_im / mag2;
        s_re = r_source + r_match + z_re;
        s_im = w * l_match + z_im;
        num2 = z_re * z_re + z_im * z_im;
        den2 = s_re * s_re + s_im * s_im;
        return emf * $sqrt(num2 / den2);
    endfunction

    // ---------------------------------------------------------------------------
    // rf node outside the stages
    // ---------------------------------------------------------------------------
    // Each measured point less the stages' own admittance at its grouping, peak and
    // Vout leaves the limiter, the boosted rail's pump and the core's wiring, as G
    // and C against the peak. Points at one peak are averaged.
    task automatic outside_stages();
        real w, g_tmp, c_tmp, vp_tmp;
        int  merged;
        w = 2.0 * 3.14159265358979 * frf;
        for (int k = 0; k < nx; k++) begin
            n_series = 8 >> node_grp[k];
            m_groups = 1 << node_grp[k];
            make_curves(extra_vp[k]);
            solve_groups(node_vout[k]);
            stage_admittance(extra_vp[k]);
            $display("rf node point %0d: grouping %0d, peak %.3f V, Vout %.3f V: array %.4e A measured, %.4e A from the stage tables; stages %.3f uS of %.3f uS, %.2f fF of %.2f fF",
                     k, node_grp[k], extra_vp[k], node_vout[k], node_iout[k], i_array,
                     y_re * 1e6, extra_g[k] * 1e6, y_im / w * 1e15, extra_c[k] * 1e15);
            extra_g[k] -= y_re;
            extra_c[k] -= y_im / w;
        end

        // sorted by peak
        for (int a = 0; a < nx; a++)
            for (int b = 0; b < nx - 1 - a; b++)
                if (extra_vp[b] > extra_vp[b+1]) begin
                    vp_tmp = extra_vp[b]; extra_vp[b] = extra_vp[b+1]; extra_vp[b+1] = vp_tmp;
                    g_tmp  = extra_g[b];  extra_g[b]  = extra_g[b+1];  extra_g[b+1]  = g_tmp;
                    c_tmp  = extra_c[b];  extra_c[b]  = extra_c[b+1];  extra_c[b+1]  = c_tmp;
                end
        merged = 0;
        for (int k = 0; k < nx; k++) begin
            if (merged > 0 && extra_vp[k] - extra_vp[merged-1] < 1e-6) begin
                extra_g[merged-1] = 0.5 * (extra_g[merged-1] + extra_g[k]);
                extra_c[merged-1] = 0.5 * (extra_c[merged-1] + extra_c[k]);
            end else begin
                extra_vp[merged] = extra_vp[k];
                extra_g[merged]  = extra_g[k];
                extra_c[merged]  = extra_c[k];
                merged++;
            end
        end
        nx = merged;
        for (int k = 0; k < nx; k++)
            $display("rf node outside the stages: peak %.3f V, %.3f uS, %.2f fF",
                     extra_vp[k], extra_g[k] * 1e6, extra_c[k] * 1e15);
    endtask

    // ---------------------------------------------------------------------------
    // Time step
    // ---------------------------------------------------------------------------
    real emf, target, g_total, i_total, g_clamp, v_inf, decay;

    task automatic grouping_from_lines();
        int k;
        k = ser[0] + ser[1] + ser[2];
        n_series = 8 >> k;
        m_groups = 1 << k;
    endtask

    // Vout after one backward-Euler step: C (V - V0) / dt equals the array's
    // current less the load, divider and clamp at V. Newton's method on the
    // array's Thevenin slope, kept inside a bracket, because the stages' curves
    // bend too sharply for one linear step in the parallel groupings.
    task automatic solve_vout(input real dt);
        real v0, v, lo, hi, f, fp, vn;
        v0 = vout;
        v  = vout;
        lo = 0.0;
        hi = 5.0;
        for (int it = 0; it < 30; it++) begin
            solve_groups(v);
            i_clamp = lookup1(v, nc, 0);
            g_clamp = (lookup1(v + 1e-3, nc, 0) - i_clamp) / 1e-3;
            g_total = 1.0 / r_load + 1.0 / r_div + g_clamp + c_out / dt;
            for (int g = 0; g < m_groups; g++) g_total += 1.0 / r_group[g];
            f  = c_out * (v - v0) / dt - i_array + v / r_load + v / r_div + i_clamp;
            fp = g_total;
            if (f > 0.0) hi = v; else lo = v;
            vn = v - f / fp;
            if (vn <= lo || vn >= hi) vn = 0.5 * (lo + hi);
            if (vn - v < 1e-7 && v - vn < 1e-7) begin
                v = vn;
                break;
            end
            v = vn;
        end
        vout = v;
        solve_groups(vout);
    endtask

    // The match's rf peak for the array at a trial peak, less that trial peak.
    real miss, slope, vp_new;

    task automatic rf_miss(input real trial, output real result);
        make_curves(trial);
        solve_groups(vout);
        admittance(trial);
        result = rf_peak(emf) - trial;
    endtask

    task automatic step(input real dt);
        grouping_from_lines();
        emf = $sqrt(8.0 * r_source * 1e-3 * $pow(10.0, p_dbm / 10.0));

        // rf peak: two Newton steps on the match's answer less the peak, each
        // held to 10% of the peak
        for (int it = 0; it < 2; it++) begin
            rf_miss(vp, miss);
            rf_miss(vp * 1.001, slope);
            slope = (slope - miss) / (vp * 0.001);
            vp_new = (slope < 0.0) ? vp - miss / slope : vp + 0.5 * miss;
            if (vp_new > 1.1 * vp) vp_new = 1.1 * vp;
            if (vp_new < 0.9 * vp) vp_new = 0.9 * vp;
            vp = (vp_new < grid_vp[0] * 0.1) ? grid_vp[0] * 0.1 : vp_new;
        end
        make_curves(vp);
        solve_vout(dt);
        thevenin();

        // taps with their lags, and the hold
        t40 += (0.40 * vout - t40) * (1.0 - $exp(-dt / tau40));
        t22 += (0.22 * vout - t22) * (1.0 - $exp(-dt / tau22));
        t20 += (0.20 * vout - t20) * (1.0 - $exp(-dt / tau20));
        if (!hold) h22 = t22;
    endtask

    initial begin
        pg_raw = 1'b0;
        up_raw = 1'b0;
        wait (loaded);
        forever begin
            #(DT_NS);
            step(DT_NS * 1e-9);
        end
    end

    // ---------------------------------------------------------------------------
    // Comparators, strobed
    // ---------------------------------------------------------------------------
    always @(posedge strobe) begin
        pg_raw <= (t40 + off_pg) > v_ref;
        up_raw <= (t20 + off_up) > h22;
    end

endmodule
