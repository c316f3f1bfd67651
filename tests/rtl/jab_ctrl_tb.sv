// ------------------------------------------------------------------------------
// jab_ctrl_tb.sv  self-checking testbench of jab_ctrl
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module jab_ctrl_tb;

    localparam real CLK_PERIOD  = 100.0;
    localparam real STROBE      = 800.0;
    localparam int  FIRST_DELAY = 4;      // jab_ctrl's default
    localparam int  RESET_EDGES = 5;      // clk edges with rst_n low before every output is known

    // ---------------------------------------------------------------------------
    // Device under test
    // ---------------------------------------------------------------------------
    logic       clk = 1'b0;
    logic       rst_n;
    logic       pg_raw = 1'b0;
    logic       up_raw = 1'b0;
    logic       force_en = 1'b0;
    logic [1:0] force_cfg = 2'd0;
    logic [1:0] dbn = 2'd0;
    wire        strobe, hold, pgood, kept;
    wire  [2:0] ser, parh, parl;
    wire        settled = (ser == parh) && (ser == parl);
    wire  [1:0] cfg;

    jab_ctrl dut (
        .clk, .rst_n, .pg_raw, .up_raw, .force_en, .force_cfg, .dbn,
        .strobe, .hold, .ser, .parh, .parl, .pgood, .cfg, .kept
    );

    // clk edges at 50 ns + k 100 ns, as in the whole-circuit run
    initial begin
        #50;
        forever begin
            clk = ~clk;
            #(CLK_PERIOD / 2);
        end
    end

    // ---------------------------------------------------------------------------
    // Bookkeeping
    // ---------------------------------------------------------------------------
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %0t ns: %s", $time, what);
        end
    endtask

    // ---------------------------------------------------------------------------
    // Monitors: unknown outputs, break before make, one grouping at a time
    // ---------------------------------------------------------------------------
    int   unknowns      = 0;
    int   order_errors  = 0;
    int   split_events  = 0;
    int   join_events   = 0;
    int   group_errors  = 0;
    logic [2:0] ser_prev = 3'b000, parh_prev = 3'b000, parl_prev = 3'b000;
    real  last_edge [3];
    int   settled_group = 0;
    bit   monitor_on = 1'b0;
    bit   powered_up = 1'b0;

    // Icarus 13 gives a wrong $isunknown on a concatenation, so reduce instead.
    function automatic bit outputs_unknown();
        return (^{strobe, hold, ser, parh, parl, pgood, cfg, kept}) === 1'bx;
    endfunction

    // ser and parl are unknown until the reset chain has run, so counting starts
    // after the power-up reset's fifth clk edge.
    always @(clk) begin
        #1;
        if (powered_up && outputs_unknown()) begin
            unknowns++;
            if (unknowns < 5)
                $display("unknown output at %0t: %b %b %b %b %b %b %b %b", $time,
                         strobe, hold, ser, parh, parl, pgood, cfg, kept);
        end
    end

    function automatic int grouping_of(input logic [2:0] lines);
        case (lines)
            3'b000:  return 0;
            3'b001:  return 1;
            3'b011:  return 2;
            3'b111:  return 3;
            default: return -1;
        endcase
    endfunction

    // Split: parl, ser, parh. Join: parh, ser, parl. 200 ns between lines.
    task automatic line_edge(input int k, input bit in_order, input string what);
        if (!in_order || $realtime - last_edge[k] != 2 * CLK_PERIOD) begin
            order_errors++;
            $display("%s of class bit %0d at %0t ns out of order, %0.0f ns after the last line",
                     what, k, $time, $realtime - last_edge[k]);
        end
        last_edge[k] = $realtime;
    endtask

    always @(ser or parh or parl) begin
        if (monitor_on) begin
            for (int k = 0; k < 3; k++) begin
                // split
                if (parl[k] && !parl_prev[k]) begin
                    if (ser[k] || parh[k]) order_errors++;
                    last_edge[k] = $realtime;
                end
                if (ser[k] && !ser_prev[k])
                    line_edge(k, parl[k] && !parh[k], "ser rise");
                if (parh[k] && !parh_prev[k]) begin
                    split_events++;
                    line_edge(k, parl[k] && ser[k], "parh rise");
                end

                // join
                if (!parh[k] && parh_prev[k]) begin
                    if (!ser[k] || !parl[k]) order_errors++;
                    last_edge[k] = $realtime;
                end
                if (!ser[k] && ser_prev[k])
                    line_edge(k, parl[k] && !parh[k], "ser fall");
                if (!parl[k] && parl_prev[k]) begin
                    join_events++;
                    line_edge(k, !ser[k] && !parh[k], "parl fall");
                end
            end

            // a lo node is never released under an open series gate
            if ((ser & ~parl) != 3'b000 || (parh & ~ser) != 3'b000) order_errors++;
            if (settled) begin
                if (grouping_of(parh) < 0) begin
                    group_errors++;
                    $display("invalid switch lines ser %b parh %b parl %b at %0t ns",
                             ser, parh, parl, $time);
                end else begin
                    if (grouping_of(parh) - settled_group > 1 || settled_group - grouping_of(parh) > 1)
                        group_errors++;
                    settled_group = grouping_of(parh);
                end
            end
        end
        ser_prev  = ser;
        parh_prev = parh;
        parl_prev = parl;
    end

    // ---------------------------------------------------------------------------
    // Event log: probe starts, keeps, reverts
    // ---------------------------------------------------------------------------
    real probe_time   [$];
    int  probe_target [$];
    real kept_time    [$];
    int  kept_cfg     [$];
    real kept_width   = 0.0;
    real kept_rise    = 0.0;

    always @(posedge hold) begin
        real t0;
        int  from;
        t0   = $realtime;
        from = grouping_of(parh);
        wait (grouping_of(parh) != from || !hold);
        if (hold) begin
            probe_time.push_back(t0);
            probe_target.push_back(grouping_of(parh));
        end
    end

    always @(posedge kept) begin
        kept_rise = $realtime;
        #1;
        kept_time.push_back(kept_rise);
        kept_cfg.push_back(cfg);
    end
    always @(negedge kept) kept_width = $realtime - kept_rise;

    // ---------------------------------------------------------------------------
    // Comparator and plant models
    // ---------------------------------------------------------------------------
    // Each comparator decides 20 ns after the strobe's rising edge and holds
    // its output until the next one, as the StrongARM with its latch does.
    bit  plant_on = 1'b0;
    real plant_target [4];
    real plant_tau    = 2000.0;
    real vout         = 0.0;
    real held         = 0.0;

    always #10 begin
        if (plant_on) begin
            int g;
            g = 0;
            for (int k = 0; k < 3; k++) if (parh[k]) g++;
            vout = vout + (plant_target[g] - vout) * 10.0 / plant_tau;
            if (!hold) held = 0.22 * vout;
        end
    end

    always @(posedge strobe) begin
        if (plant_on) begin
            #20;
            up_raw = 0.20 * vout > held;
            pg_raw = 0.40 * vout > 0.6;
        end
    end

    // ---------------------------------------------------------------------------
    // Stimulus helpers
    // ---------------------------------------------------------------------------
    task automatic apply_reset(input logic force_in, input logic [1:0] force_to,
                               input logic [1:0] depth_code);
        monitor_on = 1'b0;
        rst_n     = 1'b0;
        force_en  = force_in;
        force_cfg = force_to;
        dbn       = depth_code;
        plant_on  = 1'b0;
        pg_raw    = 1'b0;
        up_raw    = 1'b0;
        vout      = 0.0;
        held      = 0.0;
        #600;
        ser_prev      = 3'b000;
        parh_prev     = 3'b000;
        parl_prev     = 3'b000;
        settled_group = 0;
        probe_time.delete();
        probe_target.delete();
        kept_time.delete();
        kept_cfg.delete();
        monitor_on = 1'b1;
    endtask

    // The bench's time zero falls between clk edges, and rst_n rises 0.2 us later
    // (0.5 us in the whole-circuit run).
    task automatic release_reset(input real lead = 200.0);
        #(1000.0 - ($realtime - 1000.0 * $floor($realtime / 1000.0)));
        vout = 0.0;
        held = 0.0;
        #(lead);
        rst_n = 1'b1;
    endtask

    // rst_n asserted between clk edges from the present lines. Every class that
    // is split must join in order: parh at once, ser on the third clk edge after
    // rst_n falls (200 to 300 ns later), parl exactly 200 ns after ser.
    task automatic check_reset_order(input real offset, input real width, input string what);
        real        t0;
        real        t_parh [3];
        real        t_ser  [3];
        real        t_parl [3];
        logic [2:0] split_before;
        bit         legal, timed;
        monitor_on = 1'b0;
        #(offset);
        split_before = parl;
        legal        = 1'b1;
        for (int k = 0; k < 3; k++) begin
            t_parh[k] = parh[k] ? -1.0 : 0.0;
            t_ser[k]  = ser[k]  ? -1.0 : 0.0;
            t_parl[k] = parl[k] ? -1.0 : 0.0;
        end
        t0    = $realtime;
        rst_n = 1'b0;
        fork
            begin : watch_lines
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
        disable watch_lines;
        timed = 1'b1;
        for (int k = 0; k < 3; k++) begin
            if (split_before[k]) begin
                if (t_parh[k] > 1.0 || t_ser[k] - t_parh[k] < 2 * CLK_PERIOD ||
                    t_ser[k] - t_parh[k] > 3 * CLK_PERIOD || t_parl[k] - t_ser[k] != 2 * CLK_PERIOD) begin
                    timed = 1'b0;
                    $display("%s: class bit %0d parh %0.0f ns, ser %0.0f ns, parl %0.0f ns after rst_n fell",
                             what, k, t_parh[k], t_ser[k], t_parl[k]);
                end
            end
        end
        check(legal && timed && ser == 3'b000 && parh == 3'b000 && parl == 3'b000,
              $sformatf("%s: parh, then ser 200 to 300 ns later, then parl 200 ns after ser, ending in 8x1", what));
    endtask

    // One comparator decision, set just after the strobe's rising edge and read
    // back after the controller has sampled it.
    task automatic decide(input logic pg, input logic up);
        @(posedge strobe);
        #20;
        pg_raw = pg;
        up_raw = up;
        @(negedge strobe);
        #10;
    endtask

    function automatic logic [1:0] code_of(input int depth);
        case (depth)
            2:       return 2'b00;
            4:       return 2'b01;
            8:       return 2'b10;
            default: return 2'b11;
        endcase
    endfunction

    // ---------------------------------------------------------------------------
    // Tests
    // ---------------------------------------------------------------------------
    real t_rise [$];
    real t_fall [$];
    always @(posedge strobe) t_rise.push_back($realtime);
    always @(negedge strobe) t_fall.push_back($realtime);

    initial begin : tests
        real t_release;
        real t_start;
        int  depth;
        bit  steady;
        int  final_group [5];

        $timeformat(-9, 0, "", 0);
        rst_n = 1'b0;

        // ---- power-up: parh and the flags at once, ser and parl after five edges
        #1;
        check(parh === 3'b000 && hold === 1'b0 && strobe === 1'b0 && pgood === 1'b0 &&
              cfg === 2'd0 && kept === 1'b0,
              "parh, hold, strobe and flags known before the first clk edge with rst_n low");
        repeat (RESET_EDGES) @(posedge clk);
        #1;
        check(!outputs_unknown() && ser == 3'b000 && parl == 3'b000,
              "every output known and low after five clk edges with rst_n low");
        powered_up = 1'b1;

        // ---- reset to 8x1, no unknown output --------------------------------
        apply_reset(1'b0, 2'd0, 2'b00);
        check(!outputs_unknown(),
              "outputs known with rst_n low");
        check(ser == 3'b000 && parh == 3'b000 && parl == 3'b000 && cfg == 2'd0 && !hold && !kept && !strobe && !pgood,
              "reset state is 8x1, hold tracking, strobe low");
        #2000;
        check(ser == 3'b000 && parh == 3'b000 && parl == 3'b000 && !hold,
              "8x1 held while rst_n stays low");

        // ---- strobe period ---------------------------------------------------
        release_reset();
        t_release = $realtime;
        t_rise.delete();
        t_fall.delete();
        #20000;
        begin
            bit periods_ok, high_ok;
            periods_ok = t_rise.size() >= 20;
            high_ok    = 1'b1;
            for (int i = 1; i < t_rise.size(); i++)
                if (t_rise[i] - t_rise[i - 1] != STROBE) periods_ok = 1'b0;
            for (int i = 0; i < t_rise.size() && i < t_fall.size(); i++)
                if (t_fall[i] - t_rise[i] != STROBE / 2) high_ok = 1'b0;
            check(periods_ok, "strobe period 800 ns (1.25 MHz)");
            check(high_ok, "strobe high for 400 ns");
            check(t_rise[0] - t_release <= 1000.0, "first strobe within 1 us of reset release");
        end

        // ---- debounce depth of power good, every dbn --------------------------
        for (int n = 0; n < 4; n++) begin
            depth = 2 << n;
            apply_reset(1'b1, 2'd0, code_of(depth));
            release_reset();
            for (int i = 0; i < depth - 1; i++) decide(1'b1, 1'b0);
            check(!pgood, $sformatf("pgood low after %0d high samples, depth %0d", depth - 1, depth));
            decide(1'b0, 1'b0);
            for (int i = 0; i < depth - 1; i++) decide(1'b1, 1'b0);
            check(!pgood, $sformatf("pgood low after an interrupted run, depth %0d", depth));
            decide(1'b1, 1'b0);
            check(pgood, $sformatf("pgood high after %0d high samples", depth));
            for (int i = 0; i < depth - 1; i++) decide(1'b0, 1'b0);
            check(pgood, $sformatf("pgood held after %0d low samples, depth %0d", depth - 1, depth));
            decide(1'b0, 1'b0);
            check(!pgood, $sformatf("pgood low after %0d low samples", depth));
            check(hold == 1'b0 && ser == 3'b000 && parl == 3'b000, "no probe while forced to 8x1");
        end

        // ---- debounce depth of the climb comparator, every dbn ----------------
        // First probe: one ignored strobe, then depth + 4 strobes of window.
        for (int n = 0; n < 4; n++) begin
            depth = 2 << n;
            apply_reset(1'b0, 2'd0, code_of(depth));
            release_reset();
            wait (hold);
            decide(1'b0, 1'b1);                          // settling, ignored
            for (int i = 0; i < depth + 4; i++) decide(1'b0, (i % depth) != depth - 1);
            #1000;
            check(kept_time.size() == 0 && cfg == 2'd0 && ser == 3'b000 && parh == 3'b000 && parl == 3'b000,
                  $sformatf("no keep from runs of %0d rises, depth %0d, and the probe reverted",
                            depth - 1, depth));
            wait (hold);
            repeat (16) decide(1'b0, 1'b0);              // later probe settles 16 strobes
            for (int i = 0; i < depth; i++) decide(1'b0, 1'b1);
            check(kept_time.size() == 1 && cfg == 2'd1,
                  $sformatf("kept after %0d rises, depth %0d", depth, depth));
            up_raw = 1'b0;
        end

        // ---- a kept step on a rise, first probe right after reset -------------
        apply_reset(1'b0, 2'd0, 2'b00);
        up_raw = 1'b1;
        release_reset();
        t_release = $realtime;
        wait (hold);
        t_start = $realtime;
        check(t_start - t_release == 50.0 + 9 * CLK_PERIOD + (FIRST_DELAY - 1) * STROBE,
              "first probe opens the hold on the fourth state-clock tick after reset (3.35 us)");
        wait (parl[0]);
        check(ser == 3'b000 && parh == 3'b000 && hold, "parl of class 4 first, with the hold open");
        wait (ser[0]);
        check(parl == 3'b001 && parh == 3'b000, "then ser of class 4");
        wait (kept);
        #1;
        check(cfg == 2'd1 && ser == 3'b001 && parh == 3'b001 && parl == 3'b001, "first probe kept, cfg 01 (4x2)");
        check(kept_rise - t_start == 3 * STROBE,
              "first keep three strobes after the hold opens at depth 2 (mid-step strobe ignored)");
        check(!hold, "hold tracks after the keep");
        wait (!kept);
        #1;
        check(kept_width == STROBE, "kept is one state-clock cycle (800 ns)");
        up_raw = 1'b0;
        wait (hold);
        check($realtime - kept_rise == 32 * STROBE, "next probe 32 strobes (25.6 us) after the keep");

        // ---- revert, back-off doubling and direction reversal -----------------
        // From 4x2 every later probe fails: up to 2x4, then down to 8x1, and so on.
        #5_000_000;
        begin
            bit  alternates, doubling;
            real expected;
            alternates = probe_target.size() >= 8;
            doubling   = probe_target.size() >= 8;
            for (int i = 1; i < probe_target.size(); i++)
                if (probe_target[i] != ((i % 2 == 1) ? 2 : 0)) alternates = 1'b0;
            // gap between probe starts: settle 16 + window 6 + back-off
            for (int i = 2; i < probe_time.size(); i++) begin
                expected = (16 + 6 + (32 << ((i - 2) < 5 ? (i - 2) : 5))) * STROBE;
                if (probe_time[i] - probe_time[i - 1] != expected) begin
                    doubling = 1'b0;
                    $display("probe %0d after %0.1f us, expected %0.1f us", i,
                             (probe_time[i] - probe_time[i - 1]) / 1000.0, expected / 1000.0);
                end
            end
            check(alternates, "after a revert the next probe goes the other way (2x4, 8x1, ...)");
            check(doubling, "back-off doubles from 25.6 us to 819.2 us and stays there");
            check(kept_time.size() == 1 && cfg == 2'd1 && ser == 3'b001 && parh == 3'b001 && parl == 3'b001,
                  "reverts keep 4x2");
        end

        // ---- edges: from 8x1 only up, from 1x8 only down ----------------------
        apply_reset(1'b0, 2'd0, 2'b00);
        release_reset();
        #300_000;
        begin
            bit all_up;
            all_up = probe_target.size() >= 3;
            foreach (probe_target[i]) if (probe_target[i] != 1) all_up = 1'b0;
            check(all_up, "from 8x1 every probe goes up");
        end
        force_en  = 1'b1;
        force_cfg = 2'd3;
        wait (cfg == 2'd3);
        #2000;
        force_en = 1'b0;
        probe_target.delete();
        #300_000;
        begin
            bit all_down;
            all_down = probe_target.size() >= 3;
            foreach (probe_target[i]) if (probe_target[i] != 2) all_down = 1'b0;
            check(all_down, "from 1x8 every probe goes down");
        end

        // ---- force to each grouping, one at a time ---------------------------
        apply_reset(1'b0, 2'd0, 2'b00);
        release_reset();
        wait (hold);
        wait (!hold);
        force_en = 1'b1;
        for (int target = 0; target < 4; target++) begin
            for (int start = 0; start < 4; start++) begin
                real last_step;
                int  steps, expected_steps;
                bit  spaced, no_probe;
                force_cfg = 2'(start);
                wait (cfg == 2'(start) && settled);
                #2000;
                force_cfg      = 2'(target);
                steps          = 0;
                spaced         = 1'b1;
                no_probe       = 1'b1;
                last_step      = -1.0e9;
                expected_steps = (target > start) ? target - start : start - target;
                fork
                    begin : count_steps
                        forever begin
                            @(ser or parh or parl or hold);
                            if (hold) no_probe = 1'b0;
                            if (settled) begin
                                steps++;
                                if ($realtime - last_step < STROBE) spaced = 1'b0;
                                last_step = $realtime;
                            end
                        end
                    end
                    #(8 * STROBE);
                join_any
                disable count_steps;
                check(cfg == 2'(target) && grouping_of(parh) == target && settled &&
                      steps == expected_steps && spaced && no_probe,
                      $sformatf("forced %0d to %0d in %0d single steps, a strobe apart",
                                start, target, steps));
            end
        end
        force_en = 1'b0;

        // ---- steady input: no alternation between kept groupings --------------
        // Profile 4 is flat and slow (20 pF with 250 kohm), so only a settled hold
        // keeps the start-up ramp from being taken for a gain.
        final_group = '{2, 0, 1, 3, 1};
        for (int profile = 0; profile < 5; profile++) begin
            apply_reset(1'b0, 2'd0, 2'b00);
            plant_tau = 2000.0;
            case (profile)
                0: plant_target = '{1.0, 1.3, 1.5, 1.2};
                1: plant_target = '{1.5, 1.0, 0.8, 0.6};
                2: plant_target = '{1.0, 1.05, 1.08, 1.1};
                3: plant_target = '{0.8, 1.0, 1.2, 1.4};
                4: begin
                    plant_target = '{1.2, 1.2, 1.2, 1.2};
                    plant_tau    = 5000.0;
                end
            endcase
            plant_on  = 1'b1;
            release_reset();
            t_start = $realtime - 200.0;
            #5_000_000;
            steady = 1'b1;
            // The first probe rides the start-up ramp, so only later keeps count.
            for (int i = 2; i < kept_cfg.size(); i++)
                if (kept_cfg[i] == kept_cfg[i - 2]) steady = 1'b0;
            foreach (kept_time[i])
                if (kept_time[i] - t_start > 1_000_000.0) steady = 1'b0;
            $display("profile %0d: %0d keeps, settled in grouping %0d", profile,
                     kept_cfg.size(), cfg);
            check(steady, $sformatf("profile %0d: no alternation, no keep after 1 ms", profile));
            check(cfg == final_group[profile],
                  $sformatf("profile %0d: settled in grouping %0d", profile, final_group[profile]));
        end

        // ---- the 10 us whole-circuit timeline ---------------------------------
        // rst_n rises at 0.5 us, as in the whole-circuit run, and Vout climbs
        // towards 2.1 V in 8x1 and 2.4 V in 4x2 with 2 us, so the first probe at
        // 3.85 us still sees a rise. A plant that is flat by then rightly reverts.
        apply_reset(1'b0, 2'd0, 2'b00);
        plant_target = '{2.1, 2.4, 2.4, 2.4};
        plant_tau    = 2000.0;
        plant_on     = 1'b1;
        release_reset(500.0);
        t_start = $realtime - 500.0;
        #9800;
        begin
            bit pg_seen;
            pg_seen = pgood;
            check(pg_seen && kept_time.size() >= 1 && kept_time[0] - t_start < 8000.0,
                  "0 dBm timeline: power good and a kept step by 8 us");
            if (kept_time.size() >= 1)
                $display("timeline: first keep at %0.2f us", (kept_time[0] - t_start) / 1000.0);
        end

        // ---- first probe reverted, back-off, next probe up again ----------------
        apply_reset(1'b0, 2'd0, 2'b00);
        release_reset();
        wait (hold);
        t_start = $realtime;
        wait (!hold);
        check($realtime - t_start == 7 * STROBE + 5 * CLK_PERIOD && cfg == 2'd0 && settled && grouping_of(parh) == 0,
              "first probe with no rise reverts after 1 + 6 strobes, hold closed at the join's end");
        wait (hold);
        check($realtime - t_start == (1 + 6 + 32) * STROBE,
              "second probe 32 strobes of back-off after the first revert (31.2 us after the first)");
        wait (grouping_of(parl) == 1 || !hold);
        check(hold && parl == 3'b001, "second probe from 8x1 goes up again");

        // ---- reset order from every grouping -----------------------------------
        for (int from = 0; from < 4; from++) begin
            apply_reset(1'b1, 2'(from), 2'b00);
            release_reset();
            wait (cfg == 2'(from) && settled);
            #2000;
            check_reset_order(17.0 + 23.0 * from, 1000.0, $sformatf("reset from %0d classes split", from));
        end

        // a short pulse, and a reset in the middle of a split
        apply_reset(1'b1, 2'd3, 2'b00);
        release_reset();
        wait (cfg == 2'd3 && settled);
        #2000;
        force_en = 1'b0;
        check_reset_order(61.0, 30.0, "30 ns reset pulse from 1x8");
        #1000;
        check(!outputs_unknown() && ser == 3'b000 && parh == 3'b000 && parl == 3'b000 && !hold && cfg == 2'd0,
              "after the short pulse the controller restarts in 8x1");
        apply_reset(1'b0, 2'd0, 2'b00);
        release_reset();
        wait (ser[0]);
        check_reset_order(110.0, 1000.0, "reset during the first split, between ser and parh");

        // ---- summary -----------------------------------------------------------
        check(unknowns == 0, "no unknown output after reset");
        check(order_errors == 0 && split_events > 0 && join_events > 0,
              $sformatf("break before make with 200 ns dead time (%0d splits, %0d joins)",
                        split_events, join_events));
        check(group_errors == 0, "switch lines only in valid groupings, one step at a time");
        $display("reset_unknowns = %0d", unknowns);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        // Icarus-only task: $fatal would print after the summary line.
        $finish_and_return(failed != 0);
    end

endmodule
