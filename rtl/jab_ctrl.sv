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
    // Reset stages and divide by eight (the only 10 MHz flip-flops)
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
    logic [2:0] phase;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_head <= 1'b0;
        else
            reset_head <= 1'b1;
    end

    always_ff @(posedge clk)
        reset_delay <= {reset_delay[3:0], reset_head};

    assign ser_reset_n  = reset_delay[2];
    assign parl_reset_n = reset_delay[4];

    // The state machine stops at once and restarts one edge after the whole chain
    // is released, before the strobe counter's first tick.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_n <= 1'b0;
        else
            reset_n <= reset_head & (&reset_delay);
    end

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
    // Gated state clock
    // ---------------------------------------------------------------------------
    state_t state;
    logic   tick;
    logic   gate_enable;
    logic   gated_clk;

    assign tick        = (phase == 3'd7);
    assign gate_enable = tick || state == SEQ;

    jab_ctrl_clock_gate clock_gate (
        .clk       (clk),
        .enable    (gate_enable),
        .gated_clk (gated_clk)
    );

    // ---------------------------------------------------------------------------
    // Debounce
    // ---------------------------------------------------------------------------
    logic [15:0] depth_mask;
    logic [4:0]  depth;
    logic [15:0] pg_shift, pg_next;
    logic [15:0] up_shift, up_next;
    logic        pg_all_high, pg_all_low, up_all_high;

    always_comb begin
        case (dbn)
            2'b00:   depth_mask = 16'h0003;
            2'b01:   depth_mask = 16'h000f;
            2'b10:   depth_mask = 16'h00ff;
            default: depth_mask = 16'hffff;
        endcase
    end

    assign depth       = 5'd2 << dbn;
    assign pg_next     = {pg_shift[14:0], pg_raw};
    assign up_next     = {up_shift[14:0], up_raw};
    assign pg_all_high = &(pg_next | ~depth_mask);
    assign pg_all_low  = ~|(pg_next & depth_mask);
    assign up_all_high = &(up_next | ~depth_mask);

    // ---------------------------------------------------------------------------
    // Perturb and observe
    // ---------------------------------------------------------------------------
    logic [2:0]  ser_q, parh_q, parl_q;
    logic [1:0]  current;        // grouping the switch lines are in
    logic        direction_up;
    logic        step_split;
    logic [1:0]  step_class;
    logic [2:0]  step_count;
    state_t      after_step;
    logic [10:0] count;
    logic [2:0]  backoff_exp;
    logic [10:0] window;
    logic        probe_up;

    assign window   = 11'(depth) + 11'(WINDOW_EXTRA);
    assign probe_up = (current == 2'd0) ? 1'b1 :
                      (current == 2'd3) ? 1'b0 : direction_up;

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            state        <= START;
            hold         <= 1'b0;
            pgood        <= 1'b0;
            cfg          <= 2'd0;
            kept         <= 1'b0;
            current      <= 2'd0;
            direction_up <= 1'b1;
            step_split   <= 1'b0;
            step_class   <= 2'd0;
            step_count   <= 3'd0;
            after_step   <= WAIT;
            count        <= 11'(FIRST_DELAY);
            backoff_exp  <= '0;
            pg_shift     <= '0;
            up_shift     <= '0;
        end else begin
            kept <= 1'b0;

            // power good, in every mode
            if (tick) begin
                pg_shift <= pg_next;
                if (pg_all_high)
                    pgood <= 1'b1;
                else if (pg_all_low)
                    pgood <= 1'b0;
            end

            case (state)
                // First probe once the taps have passed their start-up transient.
                START: begin
                    if (force_en) begin
                        state <= FORCED;
                    end else if (count > 11'd1) begin
                        count <= count - 11'd1;
                    end else begin
                        hold         <= 1'b1;
                        up_shift     <= '0;
                        direction_up <= 1'b1;
                        step_split   <= 1'b1;
                        step_class   <= 2'd0;
                        step_count   <= 3'd0;
                        after_step   <= OBSERVE;
                        count        <= 11'(SETTLE_FIRST) + window;
                        state        <= SEQ;
                    end
                end

                // Split: parl, ser, parh. Join: parh, ser, parl. Two clk cycles between
                // lines, so that a lo node is never released while its series gate is open.
                SEQ: begin
                    step_count <= step_count + 3'd1;
                    if (step_count == 3'd4) begin
                        if (step_split)
                            current <= current + 2'd1;
                        else
                            current <= current - 2'd1;
                        if (after_step == FORCED)
                            cfg <= step_split ? current + 2'd1 : current - 2'd1;
                        if (after_step != OBSERVE)
                            hold <= 1'b0;
                        state <= after_step;
                    end
                end

                OBSERVE: begin
                    if (force_en) begin
                        hold     <= 1'b0;
                        up_shift <= '0;
                        state    <= FORCED;
                    end else if (count > window) begin
                        up_shift <= '0;
                        count    <= count - 11'd1;
                    end else if (up_all_high) begin
                        kept        <= 1'b1;
                        cfg         <= current;
                        hold        <= 1'b0;
                        up_shift    <= '0;
                        backoff_exp <= '0;
                        count       <= 11'(TRACK);
                        state       <= WAIT;
                    end else if (count == 11'd1) begin
                        up_shift     <= '0;
                        direction_up <= current < cfg;
                        step_split   <= current < cfg;
                        step_class   <= (current < cfg) ? current : current - 2'd1;
                        step_count   <= 3'd0;
                        after_step   <= WAIT;
                        count        <= 11'(BACKOFF_BASE) << backoff_exp;
                        if (backoff_exp < 3'(BACKOFF_STEPS))
                            backoff_exp <= backoff_exp + 3'd1;
                        state        <= SEQ;
                    end else begin
                        up_shift <= up_next;
                        count    <= count - 11'd1;
                    end
                end

                // Tracking after a keep, back-off after a revert.
                WAIT: begin
                    if (force_en) begin
                        state <= FORCED;
                    end else if (count > 11'd1) begin
                        count <= count - 11'd1;
                    end else begin
                        hold         <= 1'b1;
                        up_shift     <= '0;
                        direction_up <= probe_up;
                        step_split   <= probe_up;
                        step_class   <= probe_up ? current : current - 2'd1;
                        step_count   <= 3'd0;
                        after_step   <= OBSERVE;
                        count        <= 11'(SETTLE) + window;
                        state        <= SEQ;
                    end
                end

                // One grouping a strobe towards force_cfg, no probing.
                FORCED: begin
                    cfg <= current;
                    if (!force_en) begin
                        backoff_exp <= '0;
                        count       <= 11'(TRACK);
                        state       <= WAIT;
                    end else if (current != force_cfg) begin
                        step_split <= force_cfg > current;
                        step_class <= (force_cfg > current) ? current : current - 2'd1;
                        step_count <= 3'd0;
                        after_step <= FORCED;
                        state      <= SEQ;
                    end
                end

                default: state <= WAIT;
            endcase
        end
    end

    // ---------------------------------------------------------------------------
    // Switch lines, each set with its own reset stage
    // ---------------------------------------------------------------------------
    logic line_first, line_middle, line_last;

    assign line_first  = state == SEQ && step_count == 3'd0;
    assign line_middle = state == SEQ && step_count == 3'd2;
    assign line_last   = state == SEQ && step_count == 3'd4;

    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            parh_q <= 3'b000;
        else if (line_first && !step_split)
            parh_q[step_class] <= 1'b0;
        else if (line_last && step_split)
            parh_q[step_class] <= 1'b1;
    end

    always_ff @(posedge gated_clk or negedge ser_reset_n) begin
        if (!ser_reset_n)
            ser_q <= 3'b000;
        else if (line_middle)
            ser_q[step_class] <= step_split;
    end

    always_ff @(posedge gated_clk or negedge parl_reset_n) begin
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
