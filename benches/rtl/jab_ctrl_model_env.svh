// ------------------------------------------------------------------------------
// jab_ctrl_model_env.svh  jab_ctrl driving the real-number model
// ------------------------------------------------------------------------------

    localparam real CLK_PERIOD  = 100.0;
    localparam real STROBE      = 800.0;
    localparam int  RESET_EDGES = 5;

    // Every tap lag is at least 0.59 us at the lock's corners, so a 100 ns step
    // still resolves it about six times over. The model's steps then fall 50 ns
    // away from every clk edge, and no hold or strobe edge races a step.
    localparam real MODEL_STEP  = 100.0;

    // ---------------------------------------------------------------------------
    // Controller and model
    // ---------------------------------------------------------------------------
    logic       clk       = 1'b0;
    logic       rst_n     = 1'b0;
    logic       force_en  = 1'b0;
    logic [1:0] force_cfg = 2'd0;
    logic [1:0] dbn       = 2'd0;
    wire        strobe, hold, pgood, kept, pg_raw, up_raw;
    wire  [2:0] ser, parh, parl;
    wire  [1:0] cfg;
    wire        settled = (ser == parh) && (ser == parl);

    jab_ctrl dut (
        .clk, .rst_n, .pg_raw, .up_raw, .force_en, .force_cfg, .dbn,
        .strobe, .hold, .ser, .parh, .parl, .pgood, .cfg, .kept
    );

    jab_model #(.DT_NS(MODEL_STEP)) model (
        .ser, .parh, .parl, .strobe, .hold, .pg_raw, .up_raw
    );

    // clk rises at 50 ns + k 100 ns, as in the whole-circuit run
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
            $display("pass %0.3f us: %s", $realtime / 1000.0, what);
        end else begin
            failed++;
            $display("FAIL %0.3f us: %s", $realtime / 1000.0, what);
        end
    endtask

    // Icarus 13 gives a wrong $isunknown on a concatenation, so reduce instead.
    function automatic bit outputs_unknown();
        return (^{strobe, hold, ser, parh, parl, pgood, cfg, kept}) === 1'bx;
    endfunction

    function automatic int grouping_of(input logic [2:0] lines);
        case (lines)
            3'b000:  return 0;
            3'b001:  return 1;
            3'b011:  return 2;
            3'b111:  return 3;
            default: return -1;
        endcase
    endfunction

    function automatic logic [1:0] code_of(input int depth);
        case (depth)
            2:       return 2'b00;
            4:       return 2'b01;
            8:       return 2'b10;
            default: return 2'b11;
        endcase
    endfunction

    // ---------------------------------------------------------------------------
    // Model set-up and stimulus
    // ---------------------------------------------------------------------------
    string params_path;
    real   rise_start = 0.0;
    real   vout_start = -1.0;     // first monitor edge with Vout above 10 mV

    // The model's steps fall on whole multiples of 100 ns from its load at 0, so
    // every change of its stimulus or state is made 3 ns after a clk edge.
    task automatic between_steps();
        @(posedge clk);
        #3;
    endtask

    task automatic load_model();
        if (!$value$plusargs("params=%s", params_path)) begin
            $display("bench: +params=FILE missing");
            $fatal(1);
        end
        model.load(params_path);
    endtask

    // Each run starts from a discharged array, so that runs need no discharge time.
    task automatic plant_discharged(input real load_ohm);
        between_steps();
        model.p_dbm  = -100.0;
        model.r_load = load_ohm;
        model.off_pg = 0.0;
        model.off_up = 0.0;
        model.vout   = 0.0;
        model.vp     = 0.05;
        model.t40    = 0.0;
        model.t22    = 0.0;
        model.t20    = 0.0;
        model.h22    = 0.0;
    endtask

    // The rf starts 3 ns before a model step, so it counts from that step on.
    task automatic rf_on(input real power_dbm);
        @(posedge clk);
        #47;
        model.p_dbm = power_dbm;
        rise_start  = $realtime;
        vout_start  = -1.0;
    endtask

    function automatic real tap_lag_max();
        real lag;
        lag = model.tau40;
        if (model.tau22 > lag) lag = model.tau22;
        if (model.tau20 > lag) lag = model.tau20;
        return lag * 1.0e9;
    endfunction

    // Vout at which the clamp's measured curve first reaches CLAMP_CURRENT,
    // interpolated, or -1 if it never does.
    localparam real CLAMP_CURRENT = 10.0e-6;

    function automatic real clamp_level();
        for (int k = 1; k < model.nc; k++)
            if (model.clamp_i[k] >= CLAMP_CURRENT && model.clamp_i[k - 1] < CLAMP_CURRENT)
                return model.clamp_v[k - 1] + (model.clamp_v[k] - model.clamp_v[k - 1]) *
                       (CLAMP_CURRENT - model.clamp_i[k - 1]) / (model.clamp_i[k] - model.clamp_i[k - 1]);
        return -1.0;
    endfunction

    // ---------------------------------------------------------------------------
    // Reset helpers
    // ---------------------------------------------------------------------------
    // rst_n falls between clk edges, and rises 0.5 us after the rf starts, as in
    // the whole-circuit run.
    task automatic hold_reset(input logic force_in, input logic [1:0] force_to,
                              input logic [1:0] depth_code);
        rst_n     = 1'b0;
        force_en  = force_in;
        force_cfg = force_to;
        dbn       = depth_code;
        repeat (RESET_EDGES + 1) @(posedge clk);
        #20;
    endtask

    task automatic release_reset_after(input real lead);
        #(lead + 3.0 - ($realtime - rise_start));
        rst_n = 1'b1;
    endtask
