// ------------------------------------------------------------------------------
// jab_model_bench.sv  controller around the model, forced and staircase runs
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module jab_model_bench;

    // ---------------------------------------------------------------------------
    // Run settings
    // ---------------------------------------------------------------------------
    string params_path, mode, trace_path;
    real   pdbm, rload, tend_us, step_us, stair_lo, stair_hi, stair_step_db, off_pg, off_up, lead_us;
    int    grp, dbn_pins;

    initial begin
        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "bench: +params=FILE missing");
        if (!$value$plusargs("mode=%s", mode))          $fatal(1, "bench: +mode= missing");
        if (!$value$plusargs("pdbm=%f", pdbm))          pdbm = -10.0;
        if (!$value$plusargs("rload=%f", rload))        rload = 1.0e6;
        if (!$value$plusargs("grp=%d", grp))            grp = 0;
        if (!$value$plusargs("tend_us=%f", tend_us))    tend_us = 100.0;
        if (!$value$plusargs("step_us=%f", step_us))    step_us = 3000.0;
        if (!$value$plusargs("lo=%f", stair_lo))        stair_lo = -10.0;
        if (!$value$plusargs("hi=%f", stair_hi))        stair_hi = 0.0;
        if (!$value$plusargs("db=%f", stair_step_db))   stair_step_db = 1.0;
        if (!$value$plusargs("lead_us=%f", lead_us))    lead_us = 1000.0;
        if (!$value$plusargs("dbn=%d", dbn_pins))       dbn_pins = 0;
        if (!$value$plusargs("off_pg=%f", off_pg))      off_pg = 0.0;
        if (!$value$plusargs("off_up=%f", off_up))      off_up = 0.0;
        if (!$value$plusargs("trace=%s", trace_path))   trace_path = "";
    end

    // ---------------------------------------------------------------------------
    // Controller and model
    // ---------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       force_en;
    logic [1:0] force_cfg;
    logic [1:0] dbn;
    logic       strobe, hold, pgood, kept, pg_raw, up_raw;
    logic [2:0] ser, parh, parl;
    logic [1:0] cfg;

    always #50 clk = ~clk;                     // 10 MHz

    jab_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .pg_raw(pg_raw), .up_raw(up_raw),
        .force_en(force_en), .force_cfg(force_cfg), .dbn(dbn),
        .strobe(strobe), .hold(hold), .ser(ser), .parh(parh), .parl(parl),
        .pgood(pgood), .cfg(cfg), .kept(kept)
    );

    jab_model model (
        .ser(ser), .parh(parh), .parl(parl), .strobe(strobe), .hold(hold),
        .pg_raw(pg_raw), .up_raw(up_raw)
    );

    // ---------------------------------------------------------------------------
    // Observers
    // ---------------------------------------------------------------------------
    int  trace_fd;
    int  probes_up = 0, probes_down = 0, keeps = 0;
    int  kept_seq [0:255];
    int  kept_len = 0;
    real last_keep_us = -1.0;

    // A probe starts with the first line of a step that ends in OBSERVE.
    always @(posedge ctrl.gated_clk)
        if (ctrl.state == 3'd1 && ctrl.step_count == 3'd0 && ctrl.after_step == 3'd2) begin
            if (ctrl.step_split) probes_up++;
            else                 probes_down++;
        end

    // kept is one strobe period wide, and cfg moves on the same edge
    always @(posedge kept) begin
        #1;
        keeps++;
        last_keep_us = $realtime / 1000.0;
        if (kept_len < 256) begin
            kept_seq[kept_len] = cfg;
            kept_len++;
        end
    end

    function automatic int grouping();
        return ser[0] + ser[1] + ser[2];
    endfunction

    // forced runs: Vout and rf peak every 100 ns
    initial begin
        #1;
        if (mode == "forced" && trace_path != "") begin
            trace_fd = $fopen(trace_path, "w");
            if (trace_fd == 0) $fatal(1, "bench: cannot write %s", trace_path);
            forever begin
                #100;
                $fdisplay(trace_fd, "%.3f %.5f %.5f %0d", $realtime / 1000.0, model.vout, model.vp, grouping());
            end
        end
    end

    // Mean Vout and rf peak over a window, sampled every 10 ns.
    task automatic window_mean(input real span_us, output real v_mean, output real vp_mean);
        int  n;
        real vs, ps;
        n  = 0;
        vs = 0.0;
        ps = 0.0;
        repeat (int'(span_us * 100.0)) begin
            #10;
            vs += model.vout;
            ps += model.vp;
            n++;
        end
        v_mean  = vs / n;
        vp_mean = ps / n;
    endtask

    task automatic print_thevenin();
        $display("model_n_series = %0d", model.n_series);
        $display("model_m_groups = %0d", model.m_groups);
        $display("model_voc_v = %.5f", model.voc_array);
        $display("model_rth_ohm = %.1f", model.r_array);
        $display("model_i_array_a = %.5e", model.i_array);
        for (int g = 0; g < model.m_groups; g++)
            $display("group %0d voc %.5f r %.1f i %.5e vbottom %.5f vraised %.5f", g,
                     model.voc_group[g], model.r_group[g], model.i_group[g],
                     model.v_bottom[g], model.v_raised[g]);
    endtask

    // ---------------------------------------------------------------------------
    // Runs
    // ---------------------------------------------------------------------------
    real v_a, v_b, vp_a, vp_b, v_scale;

    initial begin
        #0;
        model.load(params_path);
        model.r_load = rload;
        model.p_dbm  = pdbm;
        model.off_pg = off_pg;
        model.off_up = off_up;
        dbn       = dbn_pins[1:0];
        force_en  = (mode == "forced");
        force_cfg = grp[1:0];
        #500 rst_n = 1'b1;

        if (mode == "forced") begin
            // To the grouping one step at a time, then settled to 0.1% over 2 us.
            #((tend_us - 2.5) * 1000.0);
            window_mean(1.0, v_a, vp_a);
            #500;
            window_mean(1.0, v_b, vp_b);
            if (grouping() != grp) $fatal(1, "bench: forced run ended in grouping %0d", grouping());
            // drift against at least 1 mV, so that a dead array at 0 V settles
            v_scale = (v_b > 1e-3) ? v_b : 1e-3;
            $display("model_drift_pct = %.4f", 100.0 * (v_b - v_a) / v_scale);
            if (!(v_b >= 0.0 && (v_b - v_a) / v_scale <= 1e-3 && (v_a - v_b) / v_scale <= 1e-3))
                $fatal(1, "bench: Vout not settled within 0.1%% over the last 2 us");
            $display("model_vout_v = %.5f", v_b);
            $display("model_vp_v = %.5f", vp_b);
            $display("model_pload_uw = %.4f", 1e6 * v_b * v_b / rload);
            print_thevenin();
            $finish;
        end

        else if (mode == "ctrl") begin
            // Free-running controller; the settled grouping is the one held, with no
            // keep, over the last three of the longest back-offs.
            #(tend_us * 1000.0 - 1000.0);
            window_mean(1.0, v_b, vp_b);
            $display("ctrl_cfg = %0d", cfg);
            $display("ctrl_grouping = %0d", grouping());
            $display("ctrl_keeps = %0d", keeps);
            $display("ctrl_probes_up = %0d", probes_up);
            $display("ctrl_probes_down = %0d", probes_down);
            $display("ctrl_last_keep_us = %.2f", last_keep_us);
            $display("ctrl_pgood = %0d", pgood);
            $display("ctrl_vout_v = %.5f", v_b);
            $display("ctrl_vp_v = %.5f", vp_b);
            $write("ctrl_kept_sequence =");
            for (int k = 0; k < kept_len; k++) $write(" %0d", kept_seq[k]);
            $write("\n");
            $display("ctrl_settled = %0d", (tend_us - last_keep_us) > 3.0 * 819.2);
            $finish;
        end

        else if (mode == "stair") begin
            run_staircase();
            $finish;
        end

        else $fatal(1, "bench: unknown mode %s", mode);
    end

    // ---------------------------------------------------------------------------
    // Staircase
    // ---------------------------------------------------------------------------
    // Each step records the groupings held, the probes in each direction, the keeps
    // and the alternations, where a keep returns to the grouping kept two keeps
    // before it.
    task automatic run_staircase();
        int  steps, up0, down0, keeps0, seq0, start_cfg, alternations, total_alt;
        int  held [0:3];
        real level, vsum;
        int  nsum;
        string untested;

        if (trace_path != "") begin
            trace_fd = $fopen(trace_path, "w");
            if (trace_fd == 0) $fatal(1, "bench: cannot write %s", trace_path);
        end
        steps = $rtoi((stair_hi - stair_lo) / stair_step_db + 1e-6) + 1;
        total_alt = 0;
        $display("stair_steps = %0d", steps);
        $display("stair_step_us = %.1f", step_us);

        // start-up at the first level, not counted
        model.p_dbm = stair_lo;
        #(lead_us * 1000.0);
        $display("stair_lead_us = %.1f", lead_us);
        for (int s = 0; s < steps; s++) begin
            level = stair_lo + s * stair_step_db;
            model.p_dbm = level;
            up0 = probes_up;
            down0 = probes_down;
            keeps0 = keeps;
            seq0 = kept_len;
            start_cfg = grouping();
            for (int k = 0; k < 4; k++) held[k] = 0;
            vsum = 0.0;
            nsum = 0;
            for (int t = 0; t < int'(step_us); t++) begin
                #1000;
                held[grouping()]++;
                if (t >= int'(step_us) / 2) begin
                    vsum += model.vout;
                    nsum++;
                end
                if (trace_fd != 0 && t % 10 == 0)
                    $fdisplay(trace_fd, "%.3f %.1f %.5f %0d %0d", $realtime / 1e6, level,
                              model.vout, grouping(), cfg);
            end

            // alternation among this step's keeps, with the grouping it started in
            alternations = 0;
            begin
                int seq [0:256];
                int n;
                n = 1;
                seq[0] = start_cfg;
                for (int k = seq0; k < kept_len; k++) begin
                    seq[n] = kept_seq[k];
                    n++;
                end
                for (int k = 2; k < n; k++)
                    if (seq[k] == seq[k-2] && seq[k] != seq[k-1]) alternations++;
            end
            total_alt += alternations;
            untested = ((probes_up - up0) < 2 || (probes_down - down0) < 2) ? "untested" : "tested";
            $display("stair %.1f dBm held %0d %0d %0d %0d us probes up %0d down %0d keeps %0d alternations %0d end %0d vout %.4f %s",
                     level, held[0], held[1], held[2], held[3], probes_up - up0, probes_down - down0,
                     keeps - keeps0, alternations, grouping(), vsum / nsum, untested);
        end
        if (trace_fd != 0) $fclose(trace_fd);
        $display("stair_alternations = %0d", total_alt);
    endtask

endmodule
