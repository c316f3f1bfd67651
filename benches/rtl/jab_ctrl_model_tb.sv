// ------------------------------------------------------------------------------
// jab_ctrl_model_tb.sv  self-checking bench of jab_ctrl around the model
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module jab_ctrl_model_tb;

`include "jab_ctrl_model_env.svh"

`define WAIT_OR(condition, limit) fork wait (condition); #(limit); join_any disable fork;

    // ---------------------------------------------------------------------------
    // Run settings
    // ---------------------------------------------------------------------------
    // The model's Vout has its own 6.5 pF and no output capacitor, so at 0 dBm
    // into 100 kohm it reaches the clamp within 2 us. At -5 dBm Vout is still
    // rising towards 1.5 V in 8x1 when the first probe starts.
    localparam real POWER_DBM        = -5.0;
    localparam real LOAD_OHM         = 100.0e3;
    localparam real DRAIN_OHM        = 10.0e3;   // takes Vout below 1.5 V with the rf off
    localparam real CLAMP_MARGIN     = 0.85;
    localparam real FORCED_8X1_US    = 10.0;     // Vout settles in 8x1 within 0.1% by about 7 us
    localparam real LIMIT_US         = 3000.0;
    localparam int  SETTLE_FIRST     = 1;        // jab_ctrl's defaults
    localparam int  SETTLE           = 16;
    localparam int  WINDOW_EXTRA     = 4;
    localparam int  TRACK            = 32;
    localparam int  BACKOFF_BASE     = 32;

    initial begin
        #(LIMIT_US * 1000.0);
        $display("bench: time-out, %0.0f us of simulated time", LIMIT_US);
        $fatal(1);
    end

    // ---------------------------------------------------------------------------
    // Edge snapshots
    // ---------------------------------------------------------------------------
    // Every monitor below reads the outputs 1 ns after a rising clk edge. The
    // snapshot of the previous edge holds what the controller saw at this one,
    // and a tick is the edge on which the strobe falls.
    logic       prev_rst_n = 1'b0, prev_strobe = 1'b0, prev_hold = 1'b0, prev_kept = 1'b0;
    logic       prev_pgood = 1'b0, prev_pg = 1'b0, prev_up = 1'b0;
    logic [8:0] prev_lines = '0;

    // ---------------------------------------------------------------------------
    // Power good against its own rule
    // ---------------------------------------------------------------------------
    real  vout_threshold;
    int   pg_high_run = 0, pg_low_run = 0;
    logic pg_expected = 1'b0;
    int   pg_samples = 0, pg_errors = 0, pg_rises = 0, pg_falls = 0, pg_level_errors = 0;
    real  pg_rise_time = -1.0, pg_fall_time = -1.0;

    // ---------------------------------------------------------------------------
    // Probes against the climb rule
    // ---------------------------------------------------------------------------
    bit  probing = 1'b0, revert_pending = 1'b0, first_probe_pending = 1'b1, from_rest = 1'b0;
    bit  direction_up = 1'b1;
    int  probe_tick, probe_settle, probe_window, probe_depth, up_run;
    int  decisions = 0, decision_errors = 0, direction_errors = 0, keeps = 0, reverts = 0;
    int  rest_probes = 0, rest_probe_errors = 0;
    real clamp_v, lag3, release_time;
    real vout_max_rest = 0.0;

    localparam int PROBES_MAX = 64;
    int  n_probes = 0;
    int  last_decided = -1;
    real probe_t    [PROBES_MAX];
    real probe_vout [PROBES_MAX];
    real probe_held [PROBES_MAX];
    real decide_t   [PROBES_MAX];
    int  probe_from [PROBES_MAX];
    int  probe_to   [PROBES_MAX];
    int  probe_kept [PROBES_MAX];
    int  probe_j    [PROBES_MAX];

    initial
        for (int i = 0; i < PROBES_MAX; i++) begin
            probe_t[i]    = -1.0e9;
            decide_t[i]   = -1.0e9;
            probe_from[i] = -1;
            probe_to[i]   = -1;
            probe_kept[i] = -1;
            probe_j[i]    = -1;
        end

    task automatic start_probe(input real now);
        if (n_probes == PROBES_MAX) begin
            $display("bench: more than %0d probes", PROBES_MAX);
            $fatal(1);
        end
        probing      = 1'b1;
        probe_tick   = 0;
        probe_settle = first_probe_pending ? SETTLE_FIRST : SETTLE;
        probe_depth  = 2 << dbn;
        probe_window = probe_depth + WINDOW_EXTRA;
        up_run       = 0;
        probe_t[n_probes]    = now;
        probe_from[n_probes] = grouping_of(parh);
        probe_vout[n_probes] = model.vout;
        probe_held[n_probes] = model.h22 / 0.22;
        n_probes++;

        // The first probe after a start from rest must wait out the taps'
        // start-up transient and find Vout well below the clamp.
        if (first_probe_pending && from_rest) begin
            rest_probes++;
            if (model.vout > vout_max_rest) vout_max_rest = model.vout;
            if (now - rise_start < lag3 || clamp_v <= 0.0 || model.vout > CLAMP_MARGIN * clamp_v) begin
                rest_probe_errors++;
                $display("probe at %0.3f us: %0.3f us after the rf started (three lags %0.3f us), Vout %0.3f V against %0.3f V",
                         now / 1000.0, (now - rise_start) / 1000.0, lag3 / 1000.0,
                         model.vout, CLAMP_MARGIN * clamp_v);
            end
            $display("first probe from rest %0.3f us after the rf started, %0.3f us after Vout passed 10 mV",
                     (now - rise_start) / 1000.0, (now - vout_start) / 1000.0);
        end
        first_probe_pending = 1'b0;
        $display("probe %0d at %0.3f us from grouping %0d: Vout %0.4f V, held 0.22 tap %0.4f V",
                 n_probes - 1, now / 1000.0, grouping_of(parh), model.vout, model.h22);
    endtask

    task automatic probe_sample(input real now, input logic up_sample);
        int  j;
        bit  keep_expected, revert_expected, keep_seen;
        probe_tick++;
        keep_seen = kept && !prev_kept;
        if (probe_tick == 1) begin
            probe_to[n_probes - 1] = grouping_of(parh);
            if (probe_to[n_probes - 1] != probe_from[n_probes - 1] + (direction_up ? 1 : -1)) begin
                direction_errors++;
                $display("probe %0d went from %0d to %0d, direction up %0d expected", n_probes - 1,
                         probe_from[n_probes - 1], probe_to[n_probes - 1], direction_up);
            end
        end
        if (probe_tick <= probe_settle) begin
            if (keep_seen || !hold) begin
                decision_errors++;
                $display("probe %0d: keep or closed hold during the settle wait at %0.3f us", n_probes - 1,
                         $realtime / 1000.0);
            end
            return;
        end

        j               = probe_tick - probe_settle;
        up_run          = up_sample ? up_run + 1 : 0;
        keep_expected   = up_run >= probe_depth;
        revert_expected = !keep_expected && j == probe_window;
        if (keep_seen != keep_expected) begin
            decision_errors++;
            $display("probe %0d sample %0d at %0.3f us: up_raw %b, run %0d of %0d, keep %b expected %b",
                     n_probes - 1, j, $realtime / 1000.0, up_sample, up_run, probe_depth, keep_seen, keep_expected);
        end
        if (keep_expected || revert_expected || keep_seen) begin
            decisions++;
            probing                  = 1'b0;
            decide_t[n_probes - 1]   = now;
            probe_j[n_probes - 1]    = j;
            probe_kept[n_probes - 1] = keep_expected;
            last_decided             = n_probes - 1;
            if (keep_expected) begin
                keeps++;
                if (hold || cfg != 2'(grouping_of(parh))) begin
                    decision_errors++;
                    $display("keep at %0.3f us: hold %b, cfg %0d with lines %0d", $realtime / 1000.0,
                             hold, cfg, grouping_of(parh));
                end
            end else begin
                reverts++;
                revert_pending = 1'b1;
                direction_up   = !direction_up;
            end
            $display("probe %0d %s at %0.3f us after %0d window samples: Vout %0.4f V, t20 %0.4f V, held %0.4f V",
                     n_probes - 1, keep_expected ? "kept" : "reverted", $realtime / 1000.0, j,
                     model.vout, model.t20, model.h22);
        end
    endtask

    // At the edges of the range the next probe can only go one way.
    function automatic bit next_up(input int from, input bit up);
        return (from == 0) ? 1'b1 : (from == 3) ? 1'b0 : up;
    endfunction

    // A reset pulse can fall between two clk edges.
    bit reset_seen = 1'b0;
    always @(negedge rst_n) reset_seen = 1'b1;

    always @(posedge clk) begin
        bit   tick, in_reset;
        logic [8:0] lines;
        #1;
        lines      = {ser, parh, parl};
        in_reset   = !rst_n || reset_seen;
        reset_seen = 1'b0;
        tick       = !in_reset && prev_rst_n && prev_strobe && !strobe;

        if (vout_start < 0.0 && model.vout > 0.01) vout_start = $realtime - 1.0;

        if (in_reset) begin
            pg_high_run         = 0;
            pg_low_run          = 0;
            pg_expected         = 1'b0;
            probing             = 1'b0;
            revert_pending      = 1'b0;
            first_probe_pending = 1'b1;
            direction_up        = 1'b1;
        end

        // a revert starts on the clk edge after its deciding tick
        if (revert_pending && !tick) begin
            revert_pending = 1'b0;
            if (lines == prev_lines || !hold) begin
                decision_errors++;
                $display("revert at %0.3f us: lines did not move, or the hold closed", $realtime / 1000.0);
            end
        end

        if (tick) begin
            pg_samples++;
            pg_high_run = prev_pg ? pg_high_run + 1 : 0;
            pg_low_run  = prev_pg ? 0 : pg_low_run + 1;
            if (pg_high_run >= (2 << dbn))     pg_expected = 1'b1;
            else if (pg_low_run >= (2 << dbn)) pg_expected = 1'b0;
            if (pgood !== pg_expected) begin
                pg_errors++;
                $display("pgood %b at %0.3f us, %b expected (%0d highs, %0d lows, depth %0d)",
                         pgood, $realtime / 1000.0, pg_expected, pg_high_run, pg_low_run, 2 << dbn);
            end
            if (pgood && !prev_pgood) begin
                pg_rises++;
                pg_rise_time = $realtime - 1.0;
                if (model.vout <= vout_threshold) pg_level_errors++;
                $display("pgood rises at %0.3f us, Vout %0.4f V", $realtime / 1000.0, model.vout);
            end
            if (!pgood && prev_pgood) begin
                pg_falls++;
                pg_fall_time = $realtime - 1.0;
                if (model.vout >= vout_threshold) pg_level_errors++;
                $display("pgood falls at %0.3f us, Vout %0.4f V", $realtime / 1000.0, model.vout);
            end

            // START goes straight to FORCED, so a forced start has no first probe.
            if (force_en) first_probe_pending = 1'b0;
            if (probing && force_en) probing = 1'b0;
            if (probing)
                probe_sample($realtime - 1.0, prev_up);
            else if (hold && !prev_hold && !force_en) begin
                direction_up = next_up(grouping_of(parh), direction_up);
                start_probe($realtime - 1.0);
            end
        end

        prev_rst_n  = !in_reset;
        prev_strobe = strobe;
        prev_hold   = hold;
        prev_kept   = kept;
        prev_pgood  = pgood;
        prev_pg     = pg_raw;
        prev_up     = up_raw;
        prev_lines  = lines;
    end

    // ---------------------------------------------------------------------------
    // Split and join sequences, and lo nodes under open series gates
    // ---------------------------------------------------------------------------
    bit   lines_watched = 1'b0;
    bit   powered = 1'b0;
    int   sequence_errors [3];
    int   splits [3];
    int   joins  [3];
    int   float_errors = 0;
    int   group_errors = 0;
    int   settled_group = 0;
    real  last_edge [3];
    logic [2:0] ser_prev = 3'b000, parh_prev = 3'b000, parl_prev = 3'b000;

    task automatic line_edge(input int k, input bit in_order, input string what);
        if (!in_order || $realtime - last_edge[k] != 2 * CLK_PERIOD) begin
            sequence_errors[k]++;
            $display("%s of class bit %0d at %0.3f us out of order, %0.0f ns after the line before",
                     what, k, $realtime / 1000.0, $realtime - last_edge[k]);
        end
        last_edge[k] = $realtime;
    endtask

    task automatic line_start(input int k, input bit in_order, input string what);
        if (!in_order) begin
            sequence_errors[k]++;
            $display("%s of class bit %0d at %0.3f us starts out of order", what, k, $realtime / 1000.0);
        end
        last_edge[k] = $realtime;
    endtask

    always @(ser or parh or parl) begin
        if (powered && ((ser & ~parl) != 3'b000 || (parh & ~ser) != 3'b000)) begin
            float_errors++;
            $display("ser %b over parl %b, parh %b over ser at %0.3f us", ser, parl, parh, $realtime / 1000.0);
        end
        if (lines_watched) begin
            for (int k = 0; k < 3; k++) begin
                if (parl[k] && !parl_prev[k]) line_start(k, !ser[k] && !parh[k], "split, parl rise");
                if (ser[k] && !ser_prev[k])   line_edge(k, parl[k] && !parh[k], "split, ser rise");
                if (parh[k] && !parh_prev[k]) begin
                    splits[k]++;
                    line_edge(k, parl[k] && ser[k], "split, parh rise");
                end
                if (!parh[k] && parh_prev[k]) line_start(k, ser[k] && parl[k], "join, parh fall");
                if (!ser[k] && ser_prev[k])   line_edge(k, parl[k] && !parh[k], "join, ser fall");
                if (!parl[k] && parl_prev[k]) begin
                    joins[k]++;
                    line_edge(k, !ser[k] && !parh[k], "join, parl fall");
                end
            end
            if (settled) begin
                if (grouping_of(parh) < 0 ||
                    grouping_of(parh) - settled_group > 1 || settled_group - grouping_of(parh) > 1) begin
                    group_errors++;
                    $display("lines ser %b parh %b parl %b at %0.3f us after grouping %0d",
                             ser, parh, parl, $realtime / 1000.0, settled_group);
                end
                settled_group = grouping_of(parh);
            end
        end
        ser_prev  = ser;
        parh_prev = parh;
        parl_prev = parl;
    end

    task automatic watch_lines(input bit on);
        lines_watched = on;
        if (on) settled_group = grouping_of(parh);
    endtask

    // ---------------------------------------------------------------------------
    // Runs
    // ---------------------------------------------------------------------------
    // Vout from rest at the run's power and load, rst_n released 0.5 us after
    // the rf starts, free or forced to 8x1.
    task automatic start_run(input logic forced, input logic [1:0] depth_code);
        watch_lines(1'b0);
        hold_reset(forced, 2'd0, depth_code);
        plant_discharged(LOAD_OHM);
        from_rest = !forced;
        rf_on(POWER_DBM);
        release_reset_after(500.0);
        if (!forced)
            release_time = $realtime;
        watch_lines(1'b1);
    endtask

    task automatic start_from_rest(input logic [1:0] depth_code);
        start_run(1'b0, depth_code);
    endtask

    // Offsets that force the comparators' next decisions, applied after a tick.
    task automatic force_pg_low(input int samples);
        @(negedge strobe);
        #3;
        model.off_pg = -2.0;
        repeat (samples) @(negedge strobe);
        #3;
        model.off_pg = 0.0;
    endtask

    // One low decision of the climb comparator at window sample j of the
    // present probe, which has just opened the hold.
    task automatic break_run_at(input int j);
        #1;
        repeat (probe_settle + j - 1) @(negedge strobe);
        #3;
        model.off_up = -2.0;
        @(negedge strobe);
        #3;
        model.off_up = 0.0;
    endtask

    // rst_n asserted between clk edges from the present lines. A split class
    // must join in order: parh at once, ser on the third clk edge after rst_n
    // falls (200 to 300 ns later), parl exactly 200 ns after ser.
    task automatic check_reset_order(input real offset, input real width, input string what);
        real        t0;
        real        t_parh [3];
        real        t_ser  [3];
        real        t_parl [3];
        logic [2:0] ser_before, parl_before;
        bit         legal, timed;
        watch_lines(1'b0);
        #(offset);
        ser_before  = ser;
        parl_before = parl;
        legal       = 1'b1;
        for (int k = 0; k < 3; k++) begin
            t_parh[k] = parh[k] ? -1.0 : 0.0;
            t_ser[k]  = ser[k]  ? -1.0 : 0.0;
            t_parl[k] = parl[k] ? -1.0 : 0.0;
        end
        t0    = $realtime;
        rst_n = 1'b0;
        fork
            begin : watch_reset
                forever begin
                    @(ser or parh or parl);
                    for (int k = 0; k < 3; k++) begin
                        if (!parh[k] && t_parh[k] < 0.0) t_parh[k] = $realtime - t0;
                        if (!ser[k] && t_ser[k] < 0.0)   t_ser[k]  = $realtime - t0;
                        if (!parl[k] && t_parl[k] < 0.0) t_parl[k] = $realtime - t0;
                    end
                    if ((ser & ~parl) != 3'b000 || (parh & ~ser) != 3'b000) legal = 1'b0;
                end
            end
            begin
                #(width);
                rst_n = 1'b1;
                #(1000.0 - width);
            end
        join_any
        disable watch_reset;
        timed = 1'b1;
        for (int k = 0; k < 3; k++) begin
            if (ser_before[k] && (t_parh[k] > 1.0 || t_ser[k] < 2 * CLK_PERIOD || t_ser[k] > 3 * CLK_PERIOD ||
                                  t_parl[k] - t_ser[k] != 2 * CLK_PERIOD))
                timed = 1'b0;
            if (!ser_before[k] && parl_before[k] && (t_parl[k] < 4 * CLK_PERIOD || t_parl[k] > 5 * CLK_PERIOD))
                timed = 1'b0;
            if (parl_before[k])
                $display("%s: class bit %0d parh %0.0f ns, ser %0.0f ns, parl %0.0f ns after rst_n fell",
                         what, k, t_parh[k], t_ser[k], t_parl[k]);
        end
        check(legal && timed && ser == 3'b000 && parh == 3'b000 && parl == 3'b000,
              $sformatf("%s: parh at once, ser 200 to 300 ns later, parl 200 ns after ser, no lo under an open gate, 8x1",
                        what));
    endtask

    // Forced from one grouping to another: single steps a strobe apart, cfg
    // following each one, and no probe.
    task automatic forced_pair(input int start, input int target);
        real last_step, first_step;
        int  steps, expected;
        bit  spaced, no_probe, cfg_follows;
        force_cfg   = 2'(target);
        steps       = 0;
        spaced      = 1'b1;
        no_probe    = 1'b1;
        cfg_follows = 1'b1;
        last_step   = -1.0;
        expected    = (target > start) ? target - start : start - target;
        fork
            begin : count_steps
                forever begin
                    @(ser or parh or parl or hold);
                    if (hold) no_probe = 1'b0;
                    if (settled) begin
                        steps++;
                        if (last_step >= 0.0 && $realtime - last_step != STROBE) spaced = 1'b0;
                        last_step = $realtime;
                        #1;
                        if (cfg != 2'(grouping_of(parh))) cfg_follows = 1'b0;
                    end
                end
            end
            #((expected + 2) * STROBE);
        join_any
        disable count_steps;
        check(cfg == 2'(target) && grouping_of(parh) == target && settled && steps == expected &&
              spaced && no_probe && cfg_follows,
              $sformatf("forced from %0d to %0d in %0d single steps a strobe apart, cfg following, no probe",
                        start, target, steps));
    endtask

    initial begin : runs
        real t_keep;
        int    first, pg_errors_before, depth, route [17];
        string outcome;

        // ---- the model and what the checks take from it -----------------------
        rst_n = 1'b0;
        load_model();
        vout_threshold = model.v_ref / 0.40;
        clamp_v        = clamp_level();
        lag3           = 3.0 * tap_lag_max();
        $display("bench: tap lags %0.3f, %0.3f, %0.3f us; three of the longest %0.3f us",
                 model.tau40 * 1e6, model.tau22 * 1e6, model.tau20 * 1e6, lag3 / 1000.0);
        $display("bench: clamp at %0.3f V (%0.0f uA on its curve), no first probe above %0.3f V",
                 clamp_v, CLAMP_CURRENT * 1e6, CLAMP_MARGIN * clamp_v);
        $display("bench: power good threshold, vref over 0.40, at Vout %0.3f V", vout_threshold);
        check(clamp_v > 0.0, "the clamp's curve reaches its level");

        // ---- power-up reset ------------------------------------------------
        plant_discharged(LOAD_OHM);
        repeat (RESET_EDGES) @(posedge clk);
        #1;
        check(!outputs_unknown() && ser == 3'b000 && parh == 3'b000 && parl == 3'b000 && cfg == 2'd0 &&
              !hold && !kept && !pgood && !strobe,
              "reset: 8x1 (every line low), cfg 0, hold tracking, strobe, kept and pgood low");
        powered = 1'b1;

        // ---- kept climb, revert, back-off and direction ------------------------
        // Forced to 8x1 until Vout and the taps have settled, so that the probe
        // holds a tap that has caught up with Vout.
        start_run(1'b1, 2'b00);
        #(FORCED_8X1_US * 1000.0);
        force_en = 1'b0;
        first    = n_probes;
        `WAIT_OR(last_decided == first, 60000.0)
        t_keep = decide_t[first];
        check(probe_from[first] == 0 && probe_to[first] == 1 && probe_kept[first] == 1 && cfg == 2'd1 &&
              probe_vout[first] > 0.0 && probe_held[first] / probe_vout[first] > 0.98 &&
              probe_held[first] / probe_vout[first] < 1.02,
              $sformatf("from a settled 8x1 (Vout %0.3f V, held tap %0.3f V as Vout) the step to 4x2 is kept after %0d rises",
                        probe_vout[first], probe_held[first], probe_j[first]));

        // In 4x2 Vout sits at the clamp, so no later probe can see a 10% rise.
        `WAIT_OR(n_probes == first + 4, 300000.0)
        #(STROBE + 10.0);
        check(probe_t[first + 1] - t_keep == TRACK * STROBE && probe_from[first + 1] == 1 && probe_to[first + 1] == 2,
              "32 strobes of tracking after the keep, then a probe on up to 2x4");
        check(probe_kept[first + 1] == 0 && probe_j[first + 1] == 2 + WINDOW_EXTRA &&
              decide_t[first + 1] - probe_t[first + 1] == (SETTLE + 6) * STROBE,
              "the probe from 4x2 at the clamp sees no rise and reverts at the end of its window");
        check(probe_t[first + 2] - decide_t[first + 1] == BACKOFF_BASE * STROBE &&
              probe_from[first + 2] == 1 && probe_to[first + 2] == 0,
              "back-off of 32 strobes (25.6 us), then a probe the other way, down to 8x1");
        check(probe_kept[first + 2] == 0 && probe_t[first + 3] - decide_t[first + 2] == 2 * BACKOFF_BASE * STROBE &&
              probe_from[first + 3] == 1 && probe_to[first + 3] == 2,
              "after the second revert the back-off doubles (51.2 us) and the next probe goes up again");
        check(cfg == 2'd1, "reverts keep 4x2 in cfg");

        // ---- debounce depths, climb decision and power good ---------------------
        for (int n = 0; n < 4; n++) begin
            depth = 2 << n;

            // whole runs of rises, then power good up, a short dip, and down
            start_from_rest(2'(n));
            first            = n_probes;
            pg_errors_before = pg_errors;
            pg_rises         = 0;
            pg_falls         = 0;
            `WAIT_OR(last_decided == first, 30000.0)
            check(probe_kept[first] == 1 && probe_j[first] >= depth,
                  $sformatf("depth %0d: first probe from rest kept after %0d rises", depth, probe_j[first]));
            `WAIT_OR(pgood, 30000.0)
            if (n == 0) begin
                check(probe_t[first] - release_time == 3350.0,
                      "first probe opens the hold on the fourth tick after reset, 3.35 us after rst_n rises");
                check(pgood && pg_rise_time - rise_start <= 8000.0 && decide_t[first] - rise_start <= 8000.0,
                      $sformatf("power good at %0.2f us and the keep at %0.2f us, both within 8 us of the rf",
                                (pg_rise_time - rise_start) / 1000.0, (decide_t[first] - rise_start) / 1000.0));
            end
            force_pg_low(depth - 1);
            @(negedge strobe);
            #3;
            check(pgood && pg_falls == 0,
                  $sformatf("depth %0d: power good holds through %0d low decisions", depth, depth - 1));
            between_steps();
            model.p_dbm  = -100.0;
            model.r_load = DRAIN_OHM;
            `WAIT_OR(!pgood, 40000.0)
            #2;
            check(pg_rises == 1 && pg_falls == 1 && pg_errors == pg_errors_before && pg_level_errors == 0,
                  $sformatf("depth %0d: power good set after %0d highs above 1.5 V, cleared after %0d lows below it",
                            depth, depth, depth));

            // a run one short of the depth, broken by one low decision
            start_from_rest(2'(n));
            first = n_probes;
            `WAIT_OR(n_probes == first + 1, 10000.0)
            break_run_at(depth);
            `WAIT_OR(last_decided == first, 30000.0)
            outcome = (probe_kept[first] == 1) ? "kept" : "reverted";
            check(probe_kept[first] != -1 && !(probe_kept[first] == 1 && probe_j[first] <= depth),
                  $sformatf("depth %0d: %0d rises and a low are not kept (%s after %0d window samples)",
                            depth, depth - 1, outcome, probe_j[first]));
        end

        // ---- forced from every grouping to every grouping ------------------------
        // The route passes every ordered pair once, the pairs to itself included.
        route = '{0, 0, 1, 1, 2, 2, 3, 3, 0, 2, 0, 3, 1, 3, 2, 1, 0};
        start_run(1'b1, 2'b00);
        #(3 * STROBE);
        for (int i = 0; i < 16; i++)
            forced_pair(route[i], route[i + 1]);

        // ---- reset order from every grouping and mid-sequence -------------------
        for (int from = 0; from < 4; from++) begin
            force_cfg = 2'(from);
            `WAIT_OR(cfg == 2'(from) && settled, 10000.0)
            #(STROBE);
            check_reset_order(17.0 + 23.0 * from, 1000.0, $sformatf("reset from grouping %0d", from));
            watch_lines(1'b1);
        end

        // a join from 1x8 cut between parh and ser
        force_cfg = 2'd3;
        `WAIT_OR(cfg == 2'd3 && settled, 10000.0)
        #(STROBE);
        watch_lines(1'b1);
        force_cfg = 2'd0;
        `WAIT_OR(!parh[2], 10000.0)
        check_reset_order(60.0, 1000.0, "reset in a join, between parh and ser");

        // a split cut between ser and parh, and a 30 ns pulse from 1x8
        hold_reset(1'b1, 2'd0, 2'b00);
        rst_n = 1'b1;
        watch_lines(1'b1);
        #(3 * STROBE);
        force_cfg = 2'd1;
        `WAIT_OR(ser[0], 10000.0)
        check_reset_order(110.0, 1000.0, "reset in a split, between ser and parh");
        hold_reset(1'b1, 2'd3, 2'b00);
        rst_n = 1'b1;
        `WAIT_OR(cfg == 2'd3 && settled, 10000.0)
        #(STROBE);
        check_reset_order(61.0, 30.0, "30 ns reset pulse from 1x8");
        force_en = 1'b0;

        // ---- monitors over the whole run --------------------------------------
        for (int k = 0; k < 3; k++) begin
            check(sequence_errors[k] == 0 && splits[k] > 0 && joins[k] > 0,
                  $sformatf("class bit %0d: %0d splits parl, ser, parh and %0d joins parh, ser, parl, 200 ns apart",
                            k, splits[k], joins[k]));
        end
        check(float_errors == 0, "ser never over a low parl, parh never over a low ser");
        check(group_errors == 0, "settled lines only in a grouping, one step at a time");
        check(pg_errors == 0 && pg_samples > 0,
              $sformatf("pgood follows its debounce rule at every one of %0d strobes", pg_samples));
        check(decision_errors == 0 && keeps > 0 && reverts > 0,
              $sformatf("%0d probe decisions follow the climb rule (%0d kept, %0d reverted)",
                        decisions, keeps, reverts));
        check(direction_errors == 0, "each probe goes on after a keep and turns after a revert");
        check(rest_probe_errors == 0 && rest_probes > 0,
              $sformatf("%0d first probes from rest after the taps' start-up, Vout at most %0.3f V against %0.3f V",
                        rest_probes, vout_max_rest, CLAMP_MARGIN * clamp_v));

        $display("model bench: %0d checks, %0d failed", passed + failed, failed);
        $finish;
    end

endmodule
