// ------------------------------------------------------------------------------
// jab_ctrl.sv  perturb-and-observe grouping controller
// ------------------------------------------------------------------------------
`timescale 1ns / 1ns

// ------------------------------------------------------------------------------
// Clock gate
// ------------------------------------------------------------------------------
module jab_ctrl_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched <= enable;
    end

    assign gated_clk = clk & enable_latched;
endmodule

// ------------------------------------------------------------------------------
// Controller
// ------------------------------------------------------------------------------
module jab_ctrl #(
    parameter int FIRST_DELAY   = 4,    // strobes from reset to the first probe
    parameter int SETTLE_FIRST  = 1,    // strobes ignored after the first step
    parameter int SETTLE        = 16,   // strobes ignored after a later step
    parameter int WINDOW_EXTRA  = 4,    // probe window beyond one debounce depth
    parameter int TRACK         = 32,   // strobes of tracking after a keep
    parameter int BACKOFF_BASE  = 32,   // first back-off, strobes
    parameter int BACKOFF_STEPS = 5     // doublings, 32 << 5 strobes is 0.82 ms
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pg_raw,
    input  logic       up_raw,
    input  logic       force_en,
    input  logic [1:0] force_cfg,
    input  logic [1:0] dbn,
    output logic       strobe,
    output logic       hold,
    output logic [2:0] ser,
    output logic [2:0] parh,
    output logic [2:0] parl,
    output logic       pgood,
    output logic [1:0] cfg,
    output logic       kept
);

    typedef enum logic [2:0] {
        START   = 3'd0,
        SEQ     = 3'd1,
        OBSERVE = 3'd2,
        WAIT    = 3'd3,
        FORCED  = 3'd4
    } state_t;

    // ---------------------------------------------------------------------------
    // Reset stages
    // ---------------------------------------------------------------------------
    // rst_n clears parh at once. The chain carries its assertion on, so that ser
    // is cleared on the third clk edge after it and parl two edges later, the join
    // order. The chain has no reset of its own, so ser and parl are unknown until
    // five clk edges have passed with rst_n low.
    logic [1:0] reset_sync;
    logic       reset_head;
    logic [4:0] reset_delay;
    logic       ser_reset_n;
    logic       parl_reset_n;
    logic       reset_n;
    logic       reset_settled;
    logic       reset_clk;

    // The stages only move while the chain fills or drains, so their clock stops
    // once every stage holds one. rst_n clears reset_head at once, which opens
    // the gate again in time for the next clk edge.
    assign reset_settled = (&reset_sync) & reset_head & (&reset_delay) & reset_n;

    jab_ctrl_clock_gate reset_gate (
        .clk       (clk),
        .enable    (!reset_settled),
        .gated_clk (reset_clk)
    );

    always_ff @(posedge reset_clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(posedge reset_clk or negedge rst_n) begin
        if (!rst_n)
            reset_head <= 1'b0;
        else
            reset_head <= 1'b1;
    end

    always_ff @(posedge reset_clk)
        reset_delay <= {reset_delay[3:0], reset_head};

    assign ser_reset_n  = reset_delay[2];
    assign parl_reset_n = reset_delay[4];

    // The state machine stops at once and restarts one edge after the whole chain
    // is released, before the strobe counter's first tick.
    always_ff @(posedge reset_clk or negedge rst_n) begin
        if (!rst_n)
            reset_n <= 1'b0;
        else
            reset_n <= reset_head & (&reset_delay);
    end

    // ---------------------------------------------------------------------------
    // Divide by eight (the only flip-flops on the free-running clk)
    // ---------------------------------------------------------------------------
    logic [2:0] phase;

    always_ff @(posedge clk or negedge reset_sync[1]) begin
        if (!reset_sync[1])
            phase <= 3'd0;
        else
            phase <= phase + 3'd1;
    end

    // Strobe rises on the edge into phase 4. The comparators are sampled on the edge
    // out of phase 7, four clk cycles (400 ns) after the strobe's rising edge.
    assign strobe = phase[2];

    // ---------------------------------------------------------------------------
    // Gated clocks
    // ---------------------------------------------------------------------------
    // gated_clk ticks once a strobe and on every clk edge of a sequence, and only
    // the counter's low bits take every tick. step_clk follows it while a probe, a
    // sequence or a forced step is under way, or a wait is about to end, because
    // the registers behind it hold still otherwise. pg_clk and count_clk pass a
    // tick only when their registers are about to change.
    state_t      state;
    logic [10:0] count;
    logic        kept_q;
    logic        tick;
    logic        state_enable;
    logic        step_enable;
    logic        pg_enable;
    logic        count_enable;
    logic        gated_clk;
    logic        step_clk;
    logic        pg_clk;
    logic        count_clk;

    assign tick         = (phase == 3'd7);
    assign state_enable = tick || state == SEQ;
    assign step_enable  = !(state == START || state == WAIT) || kept_q || force_en || count <= 11'd1;

    jab_ctrl_clock_gate clock_gate (
        .clk       (clk),
        .enable    (state_enable),
        .gated_clk (gated_clk)
    );

    jab_ctrl_clock_gate step_gate (
        .clk       (gated_clk),
        .enable    (step_enable),
        .gated_clk (step_clk)
    );

    jab_ctrl_clock_gate pg_gate (
        .clk       (gated_clk),
        .enable    (pg_enable),
        .gated_clk (pg_clk)
    );

    jab_ctrl_clock_gate count_gate (
        .clk       (gated_clk),
        .enable    (count_enable),
        .gated_clk (count_clk)
    );

    // ---------------------------------------------------------------------------
    // Debounce
    // ---------------------------------------------------------------------------
    // Run lengths stand in for shift registers of the last 16 samples. pg_run
    // counts the samples before this one that equal pg_last, and up_run the
    // rises before this one, both saturating at 15, one short of the deepest depth.
    logic [3:0] depth_less_one;
    logic       pg_last;
    logic [3:0] pg_run, pg_run_next;
    logic [3:0] up_run, up_run_next;
    logic       pg_all_high, pg_all_low, up_all_high;

    assign depth_less_one = 4'((5'd2 << dbn) - 5'd1);

    assign pg_all_high = pg_raw && pg_last && pg_run >= depth_less_one;
    assign pg_all_low  = !pg_raw && !pg_last && pg_run >= depth_less_one;
    assign up_all_high = up_raw && up_run >= depth_less_one;

    assign pg_run_next = (pg_raw != pg_last) ? 4'd1 : (&pg_run) ? pg_run : pg_run + 4'd1;
    assign up_run_next = !up_raw ? 4'd0 : (&up_run) ? up_run : up_run + 4'd1;

    // ---------------------------------------------------------------------------
    // Perturb and observe
    // ---------------------------------------------------------------------------
    logic        pgood_q;
    logic        hold_q;
    logic [1:0]  cfg_q;
    logic [1:0]  current;        // grouping the switch lines are in
    logic        direction_up;
    logic        step_split;
    logic [1:0]  step_class;
    logic [2:0]  step_count;
    state_t      after_step;
    logic [2:0]  backoff_exp;

    state_t      state_d, after_step_d;
    logic [10:0] count_d;
    logic        pgood_d, pg_last_d, hold_d, kept_d, direction_up_d, step_split_d;
    logic [3:0]  pg_run_d, up_run_d;
    logic [1:0]  cfg_d, current_d, step_class_d;
    logic [2:0]  step_count_d, backoff_exp_d;
    logic [10:0] window;
    logic        probe_up;

    assign window   = 11'(5'd2 << dbn) + 11'(WINDOW_EXTRA);
    assign probe_up = (current == 2'd0) ? 1'b1 :
                      (current == 2'd3) ? 1'b0 : direction_up;

    always_comb begin
        state_d        = state;
        count_d        = count;
        pgood_d        = pgood_q;
        pg_last_d      = pg_last;
        pg_run_d       = pg_run;
        up_run_d       = up_run;
        hold_d         = hold_q;
        cfg_d          = cfg_q;
        kept_d         = 1'b0;
        current_d      = current;
        direction_up_d = direction_up;
        step_split_d   = step_split;
        step_class_d   = step_class;
        step_count_d   = step_count;
        after_step_d   = after_step;
        backoff_exp_d  = backoff_exp;

        // power good, in every mode
        if (tick) begin
            pg_last_d = pg_raw;
            pg_run_d  = pg_run_next;
            if (pg_all_high)
                pgood_d = 1'b1;
            else if (pg_all_low)
                pgood_d = 1'b0;
        end

        case (state)
            // First probe once the taps have passed their start-up transient.
            START: begin
                if (force_en) begin
                    state_d = FORCED;
                end else if (count > 11'd1) begin
                    count_d = count - 11'd1;
                end else begin
                    hold_d         = 1'b1;
                    up_run_d       = '0;
                    direction_up_d = 1'b1;
                    step_split_d   = 1'b1;
                    step_class_d   = 2'd0;
                    step_count_d   = 3'd0;
                    after_step_d   = OBSERVE;
                    count_d        = 11'(SETTLE_FIRST) + window;
                    state_d        = SEQ;
                end
            end

            // Split: parl, ser, parh. Join: parh, ser, parl. Two clk cycles between
            // lines, so that a lo node is never released while its series gate is open.
            SEQ: begin
                step_count_d = step_count + 3'd1;
                if (step_count == 3'd4) begin
                    current_d = step_split ? current + 2'd1 : current - 2'd1;
                    if (after_step == FORCED)
                        cfg_d = step_split ? current + 2'd1 : current - 2'd1;
                    if (after_step != OBSERVE)
                        hold_d = 1'b0;
                    state_d = after_step;
                end
            end

            OBSERVE: begin
                if (force_en) begin
                    hold_d   = 1'b0;
                    up_run_d = '0;
                    state_d  = FORCED;
                end else if (count > window) begin
                    up_run_d = '0;
                    count_d  = count - 11'd1;
                end else if (up_all_high) begin
                    kept_d        = 1'b1;
                    cfg_d         = current;
                    hold_d        = 1'b0;
                    up_run_d      = '0;
                    backoff_exp_d = '0;
                    count_d       = 11'(TRACK);
                    state_d       = WAIT;
                end else if (count == 11'd1) begin
                    up_run_d       = '0;
                    direction_up_d = current < cfg_q;
                    step_split_d   = current < cfg_q;
                    step_class_d   = (current < cfg_q) ? current : current - 2'd1;
                    step_count_d   = 3'd0;
                    after_step_d   = WAIT;
                    count_d        = 11'(BACKOFF_BASE) << backoff_exp;
                    if (backoff_exp < 3'(BACKOFF_STEPS))
                        backoff_exp_d = backoff_exp + 3'd1;
                    state_d        = SEQ;
                end else begin
                    up_run_d = up_run_next;
                    count_d  = count - 11'd1;
                end
            end

            // Tracking after a keep, back-off after a revert.
            WAIT: begin
                if (force_en) begin
                    state_d = FORCED;
                end else if (count > 11'd1) begin
                    count_d = count - 11'd1;
                end else begin
                    hold_d         = 1'b1;
                    up_run_d       = '0;
                    direction_up_d = probe_up;
                    step_split_d   = probe_up;
                    step_class_d   = probe_up ? current : current - 2'd1;
                    step_count_d   = 3'd0;
                    after_step_d   = OBSERVE;
                    count_d        = 11'(SETTLE) + window;
                    state_d        = SEQ;
                end
            end

            // One grouping a strobe towards force_cfg, no probing.
            FORCED: begin
                cfg_d = current;
                if (!force_en) begin
                    backoff_exp_d = '0;
                    count_d       = 11'(TRACK);
                    state_d       = WAIT;
                end else if (current != force_cfg) begin
                    step_split_d = force_cfg > current;
                    step_class_d = (force_cfg > current) ? current : current - 2'd1;
                    step_count_d = 3'd0;
                    after_step_d = FORCED;
                    state_d      = SEQ;
                end
            end

            default: state_d = WAIT;
        endcase
    end

    assign pg_enable    = {pgood_d, pg_last_d, pg_run_d} != {pgood_q, pg_last, pg_run};
    assign count_enable = count_d[10:5] != count[10:5];

    // counter, low bits: every tick
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n)
            count[4:0] <= 5'(FIRST_DELAY);
        else
            count[4:0] <= count_d[4:0];
    end

    // counter, high bits
    always_ff @(posedge count_clk or negedge reset_n) begin
        if (!reset_n)
            count[10:5] <= 6'(FIRST_DELAY >> 5);
        else
            count[10:5] <= count_d[10:5];
    end

    // power good and its debounce
    always_ff @(posedge pg_clk or negedge reset_n) begin
        if (!reset_n) begin
            pgood_q <= 1'b0;
            pg_last <= 1'b0;
            pg_run  <= 4'd15;
        end else begin
            pgood_q <= pgood_d;
            pg_last <= pg_last_d;
            pg_run  <= pg_run_d;
        end
    end

    // probe and sequence registers
    always_ff @(posedge step_clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= START;
            up_run       <= 4'd0;
            hold_q       <= 1'b0;
            cfg_q        <= 2'd0;
            kept_q       <= 1'b0;
            current      <= 2'd0;
            direction_up <= 1'b1;
            step_split   <= 1'b0;
            step_class   <= 2'd0;
            step_count   <= 3'd0;
            after_step   <= WAIT;
            backoff_exp  <= '0;
        end else begin
            state        <= state_d;
            up_run       <= up_run_d;
            hold_q       <= hold_d;
            cfg_q        <= cfg_d;
            kept_q       <= kept_d;
            current      <= current_d;
            direction_up <= direction_up_d;
            step_split   <= step_split_d;
            step_class   <= step_class_d;
            step_count   <= step_count_d;
            after_step   <= after_step_d;
            backoff_exp  <= backoff_exp_d;
        end
    end

    assign pgood = pgood_q;
    assign hold  = hold_q;
    assign cfg   = cfg_q;
    assign kept  = kept_q;

    // ---------------------------------------------------------------------------
    // Switch lines, each set with its own reset stage
    // ---------------------------------------------------------------------------
    logic [2:0] ser_q, parh_q, parl_q;
    logic       line_first, line_middle, line_last;

    assign line_first  = state == SEQ && step_count == 3'd0;
    assign line_middle = state == SEQ && step_count == 3'd2;
    assign line_last   = state == SEQ && step_count == 3'd4;

    always_ff @(posedge step_clk or negedge rst_n) begin
        if (!rst_n)
            parh_q <= 3'b000;
        else if (line_first && !step_split)
            parh_q[step_class] <= 1'b0;
        else if (line_last && step_split)
            parh_q[step_class] <= 1'b1;
    end

    always_ff @(posedge step_clk or negedge ser_reset_n) begin
        if (!ser_reset_n)
            ser_q <= 3'b000;
        else if (line_middle)
            ser_q[step_class] <= step_split;
    end

    always_ff @(posedge step_clk or negedge parl_reset_n) begin
        if (!parl_reset_n)
            parl_q <= 3'b000;
        else if (line_first && step_split)
            parl_q[step_class] <= 1'b1;
        else if (line_last && !step_split)
            parl_q[step_class] <= 1'b0;
    end

    // A series gate opens only over a tied lo, and a hi is tied only over an
    // open series gate, whatever state the registers wake in.
    assign parl = parl_q;
    assign ser  = ser_q & parl_q;
    assign parh = parh_q & ser_q & parl_q;

endmodule
