// trim logic testbench

`timescale 1ns / 1ps

module trim_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       keep = 1'b0;
    logic       sq = 1'b0;
    logic       sq_stop = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       fail;
    logic       run;

    int passed = 0;
    int failed = 0;
    real best_code = 26.3;

    imagquad_trim dut (.*);

    always #500 clk = !clk;

    // oscillator stand-in: frequency rises 1.1% a code, 100 kHz near code 26.3;
    // for 200 us after run rises it reads first_slow_pct slower, as the envelope sags
    real  first_slow_pct = 0.0;
    time  run_rose = 0;
    always @(posedge run) run_rose = $time;

    real half_period_ns;
    always begin
        half_period_ns = 5000.0 / (1.0 + 0.011 * (real'(code) - best_code));
        if ($time - run_rose < 200_000) half_period_ns = half_period_ns * (1.0 + first_slow_pct / 100.0);
        #(half_period_ns);
        if (run && !sq_stop) sq = !sq;
        else if (!run) sq = 1'b0;
    end

    task automatic check(input string what, input logic ok);
        if (ok) begin
            passed++;
            $display("pass: %s", what);
        end else begin
            failed++;
            $display("FAIL: %s (code %0d done %b fail %b run %b)", what, code, done, fail, run);
        end
    endtask

    task automatic enable_and_wait(input logic with_keep, output time took);
        time start;
        keep = with_keep;
        #1000 en = 1'b1;
        start = $time;
        fork
            wait (done);
            #2_000_000;
        join_any
        disable fork;
        took = $time - start;
    endtask

    task automatic disable_for(input int ns);
        en = 1'b0;
        #(ns);
    endtask

    time took;
    logic [5:0] searched;

    initial begin
        // reset state
        #3000;
        check("outputs known in reset", ((^{code, done, fail, run}) !== 1'bx));
        check("reset code is 32, run low", code == 6'd32 && !run && !done && !fail);
        rst_n = 1'b1;
        #5000;
        check("outputs known after reset release", ((^{code, done, fail, run}) !== 1'bx));

        // keep right after reset must search
        enable_and_wait(1'b1, took);
        check("keep after reset searches", done && took > 900_000);
        check("search lands within one code of the best", !fail && (code == 26 || code == 27));
        check("search ends within 1200 us of enable", took < 1_200_000);
        searched = code;
        disable_for(50_000);
        check("done falls with en", !done && !run);

        // keep after a good search starts at once with the held code
        enable_and_wait(1'b1, took);
        check("keep after a search uses the held code", done && took < 40_000 && code == searched);
        disable_for(10_000);

        // en dropped during a search at trial 48, then keep
        best_code = 40.3;
        keep = 1'b0;
        #1000 en = 1'b1;
        wait (run);
        wait (code == 6'd48);
        #2000 en = 1'b0;
        #20_000;
        enable_and_wait(1'b1, took);
        check("keep after an interrupted search searches again", done && took > 900_000 && (code == 40 || code == 41));
        disable_for(10_000);

        // a search that times out, then keep
        sq_stop = 1'b1;
        enable_and_wait(1'b0, took);
        check("time-out ends with fail and code 32", done && fail && code == 6'd32);
        disable_for(10_000);
        sq_stop = 1'b0;
        enable_and_wait(1'b1, took);
        check("keep after a failed search searches again", done && !fail && took > 900_000);

        // A first count that reads 0.9% slow keeps bit 5 on a chip whose right code is 31.
        // Code 32 runs 0.77% fast once settled, so the second count of code 32 gives 31.
        disable_for(10_000);
        best_code = 31.3;
        first_slow_pct = 0.9;
        enable_and_wait(1'b0, took);
        check("a slow first count on a chip that needs 31 ends at 31", done && !fail && code == 6'd31);
        check("the search with a second count ends within 1200 us", took < 1_200_000);
        disable_for(10_000);

        // The same chip with a right code of 32 (0.33% slow at 32) keeps 32.
        best_code = 32.3;
        enable_and_wait(1'b0, took);
        check("a chip that needs 32 keeps 32 after the second count", done && !fail && code == 6'd32);
        disable_for(10_000);

        // A chip whose right code is 33 never comes to the second count.
        best_code = 33.4;
        enable_and_wait(1'b0, took);
        check("a chip that needs 33 ends at 33", done && !fail && code == 6'd33);
        first_slow_pct = 0.0;
        disable_for(10_000);
        enable_and_wait(1'b0, took);

        // run falls with en at once
        en = 1'b0;
        #1;
        check("run falls with en without a clock edge", !run);

        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
