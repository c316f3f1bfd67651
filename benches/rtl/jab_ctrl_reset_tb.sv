// ------------------------------------------------------------------------------
// jab_ctrl_reset_tb.sv  unknown outputs of jab_ctrl after reset
// ------------------------------------------------------------------------------
`timescale 1ns / 1ps

module jab_ctrl_reset_tb;

`include "jab_ctrl_model_env.svh"

`define WAIT_OR(condition, limit) fork wait (condition); #(limit); join_any disable fork;

    localparam real POWER_DBM = -5.0;
    localparam real LOAD_OHM  = 100.0e3;
    localparam real LIMIT_US  = 1000.0;

    initial begin
        #(LIMIT_US * 1000.0);
        $display("reset test: time-out, %0.0f us of simulated time", LIMIT_US);
        $fatal(1);
    end

    // ---------------------------------------------------------------------------
    // Unknown outputs
    // ---------------------------------------------------------------------------
    // Counted bit by bit, 1 ns after every clk edge and on every output change,
    // from the fifth clk edge of the power-up reset on.
    bit counting  = 1'b0;
    int unknowns  = 0;
    int looks     = 0;

    function automatic int unknown_bits();
        logic [14:0] outputs;
        int n;
        outputs = {strobe, hold, ser, parh, parl, pgood, cfg, kept};
        n = 0;
        for (int i = 0; i < 15; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) n++;
        return n;
    endfunction

    task automatic look(input string where);
        int n;
        looks++;
        n = unknown_bits();
        if (n > 0) begin
            unknowns += n;
            if (unknowns < 40)
                $display("unknown output at %0.3f us (%s): strobe %b hold %b ser %b parh %b parl %b pgood %b cfg %b kept %b",
                         $realtime / 1000.0, where, strobe, hold, ser, parh, parl, pgood, cfg, kept);
        end
    endtask

    always @(clk) begin
        #1;
        if (counting) look("clk edge");
    end

    always @(strobe or hold or ser or parh or parl or pgood or cfg or kept or rst_n)
        if (counting) look("output or rst_n change");

    // ---------------------------------------------------------------------------
    // Resets
    // ---------------------------------------------------------------------------
    // rst_n falls offset ns after the present time and stays low for width ns.
    // 650 ns after it falls the chain has run and every line must be low.
    task automatic pulse_reset(input real offset, input real width, input string what);
        #(offset);
        rst_n = 1'b0;
        fork
            begin
                #(width);
                rst_n = 1'b1;
            end
            begin
                #650;
                check(ser == 3'b000 && parh == 3'b000 && parl == 3'b000 && cfg == 2'd0 && !hold && !kept && !pgood,
                      $sformatf("%s: 8x1, cfg 0, hold tracking, kept and pgood low 650 ns after rst_n fell", what));
            end
        join
        if (!rst_n) rst_n = 1'b1;
    endtask

    task automatic forced_to(input int target);
        force_en  = 1'b1;
        force_cfg = 2'(target);
        `WAIT_OR(cfg == 2'(target) && settled, 10000.0)
        #(STROBE + 17.0 * target);
    endtask

    initial begin : runs
        rst_n = 1'b0;
        load_model();

        // ---- power-up --------------------------------------------------------
        plant_discharged(LOAD_OHM);
        rf_on(POWER_DBM);
        #1;
        check(parh === 3'b000 && hold === 1'b0 && strobe === 1'b0 && pgood === 1'b0 && cfg === 2'd0 && kept === 1'b0,
              "power-up: parh, hold, strobe, pgood, cfg and kept known before the first clk edge");
        repeat (RESET_EDGES) @(posedge clk);
        #1;
        check(unknown_bits() == 0 && ser == 3'b000 && parl == 3'b000,
              "power-up: every output known and 8x1 after five clk edges with rst_n low");
        counting = 1'b1;
        release_reset_after(500.0);

        // ---- free running: a probe, then a reset with the hold open ------------
        `WAIT_OR(kept, 20000.0)
        check(cfg == 2'd1, "free running from power-up: first probe kept in 4x2");
        `WAIT_OR(hold, 40000.0)
        pulse_reset(130.0, 1000.0, "reset from 4x2 with a probe open");
        force_en = 1'b1;

        // ---- from every grouping, rst_n at four clk phases --------------------
        for (int from = 0; from < 4; from++) begin
            forced_to(from);
            pulse_reset(0.0, 700.0, $sformatf("reset from grouping %0d", from));
        end
        forced_to(3);
        pulse_reset(0.0, 30.0, "30 ns reset pulse from 1x8");
        forced_to(2);
        pulse_reset(0.0, 5000.0, "5 us reset from 2x4");

        // ---- mid-sequence ----------------------------------------------------
        forced_to(0);
        force_cfg = 2'd1;
        `WAIT_OR(parl[0], 10000.0)
        pulse_reset(50.0, 700.0, "reset in a split, between parl and ser");
        forced_to(0);
        force_cfg = 2'd1;
        `WAIT_OR(ser[0], 10000.0)
        pulse_reset(110.0, 700.0, "reset in a split, between ser and parh");
        forced_to(3);
        force_cfg = 2'd2;
        `WAIT_OR(!parh[2], 10000.0)
        pulse_reset(50.0, 700.0, "reset in a join, between parh and ser");
        forced_to(3);
        force_cfg = 2'd2;
        `WAIT_OR(!ser[2], 10000.0)
        pulse_reset(150.0, 700.0, "reset in a join, between ser and parl");

        // ---- while the chain restarts ------------------------------------------
        forced_to(3);
        pulse_reset(0.0, 700.0, "reset from 1x8");
        #250;
        pulse_reset(0.0, 700.0, "reset again 250 ns after rst_n rose");
        #3000;

        $display("reset test: %0d checks, %0d failed, %0d unknown outputs in %0d looks",
                 passed + failed, failed, unknowns, looks);
        $finish;
    end

endmodule
