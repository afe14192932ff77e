// trim logic testbench on the analog model

`timescale 1ns / 1ps

package trim_checks;

    int passed = 0;
    int failed = 0;

    function automatic void check(input string what, input bit ok, input string detail);
        if (ok) begin
            passed++;
            $display("pass: %s (%s)", what, detail);
        end else begin
            failed++;
            $display("FAIL: %s (%s)", what, detail);
        end
    endfunction

endpackage


// a chip with the trim logic on its model, beside a reference model of the same parameters
module trim_chip #(
    parameter string NAME         = "typical chip",
    parameter real   C_SCALE      = 1.0,
    parameter real   IREF_SCALE   = 1.0,
    parameter real   PRESET_SCALE = 1.0
) (
    input logic clk
);

    import trim_checks::*;

    localparam real TARGET_KHZ     = 100.0;
    localparam int  SETTLE_PERIODS = 32;
    localparam int  COUNT_PERIODS  = 64;
    localparam int  STOPPED_CYCLES = 200;

    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       keep = 1'b0;
    logic       sq;
    logic [5:0] code;
    logic       done;
    logic       fail;
    logic       run;
    real        vi;
    real        vq;

    imagquad_trim trim (.*);

    imagquad_analog #(
        .C_SCALE(C_SCALE), .IREF_SCALE(IREF_SCALE), .PRESET_SCALE(PRESET_SCALE)
    ) analog (.en, .run, .code, .vi, .vq, .sq);

    // reference model, driven by the testbench alone
    logic       ref_en = 1'b0;
    logic       ref_run = 1'b0;
    logic [5:0] ref_code = 6'd32;
    real        ref_vi;
    real        ref_vq;
    logic       ref_sq;

    imagquad_analog #(
        .C_SCALE(C_SCALE), .IREF_SCALE(IREF_SCALE), .PRESET_SCALE(PRESET_SCALE)
    ) reference (.en(ref_en), .run(ref_run), .code(ref_code), .vi(ref_vi), .vq(ref_vq), .sq(ref_sq));

    real ref_khz [64];
    int  best = -1;
    bit  stopped = 1'b0;

    time enabled_at = 0;
    time run_rose = 0;
    time done_rose = 0;
    bit  left_32 = 1'b0;
    bit  second_count = 1'b0;

    always @(posedge run) run_rose = $time;
    always @(posedge done) done_rose = $time;

    // mark a return to code 32 after the search has left it
    always @(code) begin
        if (code !== 6'd32) left_32 = 1'b1;
        else if (left_32) second_count = 1'b1;
    end

    // count clock cycles over a number of reference sq periods, 0 if sq stops
    task automatic count_cycles(input int periods, output int cycles);
        logic last;
        int   edges;
        int   idle;
        edges  = -1;
        idle   = 0;
        cycles = 0;
        last   = ref_sq;
        while (edges < periods && idle < STOPPED_CYCLES) begin
            @(posedge clk);
            if (edges >= 0) cycles++;
            if (ref_sq && !last) begin
                edges++;
                idle = 0;
            end else begin
                idle++;
            end
            last = ref_sq;
        end
        if (edges < periods) cycles = 0;
    endtask

    task automatic measure(input int at, output real khz);
        int cycles;
        ref_code = 6'(at);
        count_cycles(2, cycles);
        count_cycles(COUNT_PERIODS, cycles);
        khz = (cycles > 0) ? 1000.0 * COUNT_PERIODS / cycles : 0.0;
        ref_khz[at] = khz;
    endtask

    // Start the reference from its preset and wait until three counts in a row agree within a
    // cycle. A chip with a large preset sags after run and creeps back for about 1 ms.
    // state: 0 settled, 1 sq stopped, 2 still moving
    task automatic start_reference(output int state);
        int previous;
        int cycles;
        int steady;
        ref_en = 1'b1;
        repeat (32) @(posedge clk);
        ref_run  = 1'b1;
        previous = 0;
        steady   = 0;
        state    = 2;
        for (int i = 0; i < 24 && state == 2; i++) begin
            count_cycles(SETTLE_PERIODS, cycles);
            if (cycles == 0) begin
                state = 1;
            end else begin
                steady   = (previous > 0 && cycles <= previous + 1 && cycles + 1 >= previous) ? steady + 1 : 0;
                previous = cycles;
                if (steady >= 2) state = 0;
            end
        end
    endtask

    function automatic real error_khz(input int k);
        return (ref_khz[k] > TARGET_KHZ) ? ref_khz[k] - TARGET_KHZ : TARGET_KHZ - ref_khz[k];
    endfunction

    task automatic stop_reference();
        ref_run = 1'b0;
        ref_en  = 1'b0;
    endtask

    // sweep the reference over the codes around 100 kHz and take the closest
    task automatic sweep_reference();
        int    state;
        int    at;
        real   khz;
        string list;
        for (int k = 0; k < 64; k++) ref_khz[k] = 0.0;
        ref_code = 6'd32;
        start_reference(state);
        if (state == 1) begin
            stopped = 1'b1;
            best    = -1;
            stop_reference();
            $display("%s reference: sq stops, so the search must end in fail", NAME);
            return;
        end
        check($sformatf("%s reference settles", NAME), state == 0, "three counts over 32 periods within a cycle");

        // jump from code 32 by the nominal 0.8% a code
        measure(32, khz);
        at = 32 + $rtoi($floor($ln(TARGET_KHZ / khz) / $ln(1.008) + 0.5));
        at = (at < 0) ? 0 : (at > 63) ? 63 : at;
        if (ref_khz[at] == 0.0) measure(at, khz);

        // walk to the pair of codes around 100 kHz
        if (ref_khz[at] < TARGET_KHZ) begin
            while (at < 63 && ref_khz[at] < TARGET_KHZ) begin
                at++;
                if (ref_khz[at] == 0.0) measure(at, khz);
            end
        end else begin
            while (at > 0 && ref_khz[at] > TARGET_KHZ) begin
                at--;
                if (ref_khz[at] == 0.0) measure(at, khz);
            end
        end

        // take the closest, and measure its neighbours too
        best = -1;
        for (int k = 0; k < 64; k++)
            if (ref_khz[k] > 0.0 && (best < 0 || error_khz(k) < error_khz(best)))
                best = k;
        if (best > 0 && ref_khz[best - 1] == 0.0) measure(best - 1, khz);
        if (best >= 0 && best < 63 && ref_khz[best + 1] == 0.0) measure(best + 1, khz);
        stop_reference();

        list = "";
        for (int k = 0; k < 64; k++)
            if (ref_khz[k] > 0.0) list = {list, $sformatf(", code %0d %.2f kHz", k, ref_khz[k])};
        $display("%s reference: best code %0d%s", NAME, best, list);
    endtask

    // settled frequency at a code, measured again if the sweep left it out
    task automatic frequency_at(input logic [5:0] at, output real khz);
        int state;
        khz = 0.0;
        if ($isunknown(at)) return;
        if (ref_khz[at] == 0.0) begin
            ref_code = at;
            start_reference(state);
            if (state != 1) measure(at, khz);
            stop_reference();
        end
        khz = ref_khz[at];
    endtask

    // trim logic: reset, enable and disable
    task automatic power_up();
        repeat (3) @(posedge clk);
        #200 rst_n = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    task automatic reset_pulse();
        @(posedge clk);
        #200 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #200 rst_n = 1'b1;
        repeat (3) @(posedge clk);
    endtask

    task automatic enable(input logic with_keep);
        keep         = with_keep;
        left_32      = 1'b0;
        second_count = 1'b0;
        @(posedge clk);
        #300 en = 1'b1;
        enabled_at = $time;
    endtask

    // drop en just after a clock edge, so that run must fall before the next one
    task automatic disable_search(input string label);
        @(posedge clk);
        #100 en = 1'b0;
        #1;
        check($sformatf("%s run falls with en %s", NAME, label), run === 1'b0, $sformatf("run %b without a clock edge", run));
        repeat (4) @(posedge clk);
        #1;
        check($sformatf("%s done falls with en %s", NAME, label), done === 1'b0, $sformatf("done %b", done));
        repeat (10) @(posedge clk);
    endtask

    // wait for run, then check how the enable started
    task automatic check_start(input string label, input bit held_start, input logic [5:0] held);
        real delay_us;
        for (int i = 0; i < 50 && !run; i++) @(posedge clk);
        #1;
        delay_us = (run === 1'b1 && run_rose > enabled_at) ? (run_rose - enabled_at) / 1000.0 : -1.0;
        if (held_start)
            check($sformatf("%s %s starts at the held code at once", NAME, label),
                  delay_us >= 32.0 && delay_us <= 36.0 && done === 1'b1 && fail === 1'b0 && code === held,
                  $sformatf("run after %.1f us, code %0d, held %0d, done %b, fail %b", delay_us, code, held, done, fail));
        else
            check($sformatf("%s %s starts a search", NAME, label),
                  delay_us >= 32.0 && delay_us <= 36.0 && done === 1'b0 && fail === 1'b0 && code === 6'd32,
                  $sformatf("run after %.1f us, code %0d, done %b, fail %b", delay_us, code, done, fail));
    endtask

    task automatic wait_done(input int limit_us);
        for (int i = 0; i < limit_us && done !== 1'b1; i++) @(posedge clk);
        #1;
    endtask

    task automatic wait_code(input logic [5:0] value, input int limit_us, output bit found);
        found = 1'b0;
        for (int i = 0; i < limit_us && !found; i++) begin
            @(posedge clk);
            #1 found = (code === value);
        end
    endtask

    task automatic run_search(input string label, input logic with_keep);
        enable(with_keep);
        check_start(label, 1'b0, 6'd0);
        wait_done(1500);
        $display("%s %s: code %0d, done %b, fail %b, %.1f us after enable", NAME, label, code, done, fail, took_us());
    endtask

    function automatic real took_us();
        return (done === 1'b1 && done_rose > enabled_at) ? (done_rose - enabled_at) / 1000.0 : -1.0;
    endfunction

    // compare the search with the reference
    task automatic judge(input string label);
        real khz;
        if (stopped) begin
            check($sformatf("%s %s ends with fail and code 32", NAME, label),
                  done === 1'b1 && fail === 1'b1 && code === 6'd32, $sformatf("code %0d, done %b, fail %b", code, done, fail));
            return;
        end
        check($sformatf("%s %s ends at the best code or its neighbour", NAME, label),
              done === 1'b1 && fail === 1'b0 && best >= 0 && code + 1 >= best && code <= best + 1,
              $sformatf("code %0d, best %0d, fail %b", code, best, fail));
        frequency_at(code, khz);
        check($sformatf("%s %s settles within 2%% of 100 kHz", NAME, label),
              khz > 0.98 * TARGET_KHZ && khz < 1.02 * TARGET_KHZ, $sformatf("%.2f kHz at code %0d", khz, code));
    endtask

    task automatic judge_exact(input string label);
        check($sformatf("%s %s ends at the best code", NAME, label),
              done === 1'b1 && code === 6'(best), $sformatf("code %0d, best %0d", code, best));
    endtask

    task automatic judge_duration(input string label, input real limit_us);
        check($sformatf("%s %s ends within %0.0f us of enable", NAME, label, limit_us),
              took_us() > 0.0 && took_us() <= limit_us, $sformatf("%.1f us", took_us()));
    endtask

endmodule


module trim_tb;

    import trim_checks::*;

    logic clk = 1'b0;

    // Start the clock 3 ns off the model's 10 ns step, so that sq never changes on a clock edge.
    initial begin
        #3;
        forever #500 clk = !clk;
    end

    // chips, the two ends set by C_SCALE, the others near code 32
    trim_chip #(.NAME("typical chip"))                                                     typical  (.clk);
    trim_chip #(.NAME("low-end chip"),        .C_SCALE(0.736))                             low_end  (.clk);
    trim_chip #(.NAME("high-end chip"),       .C_SCALE(1.233))                             high_end (.clk);
    trim_chip #(.NAME("chip that needs 31"),  .C_SCALE(0.9929), .PRESET_SCALE(1.3))       needs_31 (.clk);
    trim_chip #(.NAME("chip that needs 32"),  .C_SCALE(1.0012), .PRESET_SCALE(1.1))       needs_32 (.clk);
    trim_chip #(.NAME("chip that needs 33"),  .C_SCALE(1.0095), .PRESET_SCALE(1.3))       needs_33 (.clk);
    trim_chip #(.NAME("stopped chip"),        .IREF_SCALE(0.0))                            stopped  (.clk);

    task automatic typical_cases();
        logic [5:0] held;
        bit         found;
        typical.power_up();
        check("typical chip leaves reset with code 32 and run low",
              typical.code === 6'd32 && typical.run === 1'b0 && typical.done === 1'b0 && typical.fail === 1'b0,
              $sformatf("code %0d, run %b, done %b, fail %b", typical.code, typical.run, typical.done, typical.fail));

        // keep right after power-up must search
        fork
            typical.sweep_reference();
            typical.run_search("search with keep after power-up", 1'b1);
        join
        typical.judge("search with keep after power-up");
        typical.judge_duration("search with keep after power-up", 1200.0);
        held = typical.code;
        typical.disable_search("after a search");

        // keep after a good search uses the held code
        typical.enable(1'b1);
        typical.check_start("enable with keep after a search", 1'b1, held);
        repeat (200) @(posedge clk);
        check("typical chip holds its code with keep", typical.done === 1'b1 && typical.code === held,
              $sformatf("code %0d after 200 us, done %b", typical.code, typical.done));
        typical.disable_search("after a held start");

        // keep after a reset must search
        typical.reset_pulse();
        typical.run_search("search with keep after a reset", 1'b1);
        typical.judge("search with keep after a reset");
        typical.disable_search("after a search");

        // en falls during trial 48, and keep must search again
        typical.enable(1'b0);
        typical.wait_code(6'd48, 600, found);
        check("typical chip reaches trial 48", found, $sformatf("code %0d", typical.code));
        repeat (50) @(posedge clk);
        typical.disable_search("during trial 48");
        typical.run_search("search with keep after a disable at trial 48", 1'b1);
        typical.judge("search with keep after a disable at trial 48");
        typical.disable_search("after a search");
    endtask

    task automatic low_end_cases();
        low_end.power_up();
        fork
            low_end.sweep_reference();
            low_end.run_search("search", 1'b0);
        join
        low_end.judge("search");
        low_end.disable_search("after a search");

        // en falls during the preset
        low_end.enable(1'b0);
        repeat (10) @(posedge clk);
        low_end.disable_search("during the preset");
        low_end.run_search("search with keep after a disable in the preset", 1'b1);
        low_end.judge("search with keep after a disable in the preset");
        low_end.disable_search("after a search");
    endtask

    task automatic high_end_cases();
        high_end.power_up();
        fork
            high_end.sweep_reference();
            high_end.run_search("search", 1'b0);
        join
        high_end.judge("search");
        high_end.disable_search("after a search");

        // en falls during the settle, between run and the first count
        high_end.enable(1'b0);
        high_end.check_start("enable before a disable in the settle", 1'b0, 6'd0);
        repeat (15) @(posedge clk);
        high_end.disable_search("during the settle");
        high_end.run_search("search with keep after a disable in the settle", 1'b1);
        high_end.judge("search with keep after a disable in the settle");
        high_end.disable_search("after a search");
    endtask

    // The first count of code 32 reads slow while the envelope sags, so bit 5 is kept and
    // the logic counts code 32 a second time.
    task automatic needs_31_cases();
        bit found;
        needs_31.power_up();
        fork
            needs_31.sweep_reference();
            needs_31.run_search("search", 1'b0);
        join
        needs_31.judge("search");
        needs_31.judge_exact("search");
        needs_31.judge_duration("search", 1200.0);
        check("chip that needs 31 counts code 32 a second time", needs_31.second_count, "code back at 32 after trial 33");
        needs_31.disable_search("after a search");

        // en falls during the second count of code 32
        needs_31.enable(1'b0);
        needs_31.wait_code(6'd33, 1200, found);
        if (found) needs_31.wait_code(6'd32, 300, found);
        check("chip that needs 31 reaches the second count of code 32", found, $sformatf("code %0d", needs_31.code));
        repeat (50) @(posedge clk);
        needs_31.disable_search("during the second count of code 32");
        needs_31.run_search("search with keep after a disable in the second count", 1'b1);
        needs_31.judge("search with keep after a disable in the second count");
        needs_31.judge_exact("search with keep after a disable in the second count");
        needs_31.disable_search("after a search");
    endtask

    task automatic needs_32_cases();
        bit found;
        needs_32.power_up();
        fork
            needs_32.sweep_reference();
            needs_32.run_search("search", 1'b0);
        join
        needs_32.judge("search");
        needs_32.judge_exact("search");
        check("chip that needs 32 counts code 32 a second time", needs_32.second_count, "code back at 32 after trial 33");
        needs_32.disable_search("after a search");

        // en falls during the last trial bit
        needs_32.enable(1'b0);
        needs_32.wait_code(6'd33, 1200, found);
        check("chip that needs 32 reaches trial 33", found, $sformatf("code %0d", needs_32.code));
        repeat (50) @(posedge clk);
        needs_32.disable_search("during trial 33");
        needs_32.run_search("search with keep after a disable at trial 33", 1'b1);
        needs_32.judge("search with keep after a disable at trial 33");
        needs_32.disable_search("after a search");
    endtask

    task automatic needs_33_cases();
        bit found;
        needs_33.power_up();
        fork
            needs_33.sweep_reference();
            needs_33.run_search("search", 1'b0);
        join
        needs_33.judge("search");
        check("chip that needs 33 does not count code 32 a second time", !needs_33.second_count,
              $sformatf("ends at code %0d", needs_33.code));
        needs_33.disable_search("after a search");

        // en falls during trial 36
        needs_33.enable(1'b0);
        needs_33.wait_code(6'd36, 800, found);
        check("chip that needs 33 reaches trial 36", found, $sformatf("code %0d", needs_33.code));
        repeat (50) @(posedge clk);
        needs_33.disable_search("during trial 36");
        needs_33.run_search("search with keep after a disable at trial 36", 1'b1);
        needs_33.judge("search with keep after a disable at trial 36");
        needs_33.disable_search("after a search");
    endtask

    // no sq edge: the search times out 64 cycles after run
    task automatic stopped_cases();
        real timeout_us;
        stopped.power_up();
        fork
            stopped.sweep_reference();
            stopped.run_search("search", 1'b0);
        join
        stopped.judge("search");
        timeout_us = (stopped.done_rose - stopped.run_rose) / 1000.0;
        check("stopped chip times out 64 cycles after run", timeout_us >= 64.0 && timeout_us <= 67.0,
              $sformatf("done %.1f us after run", timeout_us));
        stopped.disable_search("after a failed search");

        // keep after a fail must search again
        stopped.run_search("search with keep after a fail", 1'b1);
        stopped.judge("search with keep after a fail");
        stopped.disable_search("after a failed search");
    endtask

    task automatic finish();
        $display("checks = %0d", passed + failed);
        $display("failures = %0d", failed);
        $finish;
    endtask

    initial begin
        fork
            typical_cases();
            low_end_cases();
            high_end_cases();
            needs_31_cases();
            needs_32_cases();
            needs_33_cases();
            stopped_cases();
        join
        finish();
    end

    // stop a bench that hangs
    initial begin
        #20_000_000;
        check("bench ends within 20 ms", 1'b0, "time-out");
        finish();
    end

endmodule
