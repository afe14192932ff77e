// trim logic reset test

`timescale 1ns / 1ps

module trim_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       en;
    logic       keep;
    logic       sq;
    logic [5:0] code;
    logic       done;
    logic       fail;
    logic       run;

    logic [8:0] unknown = '0;
    int         samples = 0;
    int         seed = 7;
    bit         sampling = 1'b0;
    bit         toggling = 1'b0;
    bit         oscillating = 1'b0;

    imagquad_trim trim (.*);

    always #500 clk = !clk;

    // sample every output bit ten times a clock period, off the clock edges
    initial begin : sample
        logic [8:0] outputs;
        #25;
        forever begin
            if (sampling) begin
                outputs = {code, done, fail, run};
                for (int i = 0; i < 9; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
                samples++;
            end
            #100;
        end
    end

    // inputs at their worst: each of en, keep and sq takes 0, 1, x or z at random instants
    function automatic logic worst(input int pick);
        case (pick & 3)
            0: return 1'b0;
            1: return 1'b1;
            2: return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    always begin
        #($unsigned($random(seed)) % 700 + 37);
        if (toggling) begin
            en   = worst($random(seed));
            keep = worst($random(seed));
            sq   = worst($random(seed));
        end
    end

    // a 100 kHz square wave on sq once the inputs are driven
    always begin
        #5000;
        if (oscillating) sq = !sq;
    end

    task automatic report(input string phase);
        $display("%s: code %0d, done %b, fail %b, run %b, %0d output bits unknown so far in %0d samples",
                 phase, code, done, fail, run, $countones(unknown), samples);
    endtask

    initial begin
        // Drive rst_n low after time zero, so that the flops see its falling edge.
        #1 rst_n = 1'b0;
        sampling = 1'b1;

        // reset with the inputs left unknown
        repeat (20) @(posedge clk);
        report("reset, inputs unknown");

        // reset with the inputs toggling through 0, 1, x and z
        toggling = 1'b1;
        repeat (200) @(posedge clk);
        report("reset, inputs toggling");

        // release with the inputs driven
        toggling = 1'b0;
        #200;
        en   = 1'b0;
        keep = 1'b0;
        sq   = 1'b0;
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (20) @(posedge clk);
        report("release, inputs driven low");

        // enable and run a search on a 100 kHz sq
        en = 1'b1;
        oscillating = 1'b1;
        repeat (1300) @(posedge clk);
        report("search after release");

        // reset again in the middle of a search, with the inputs going unknown
        en = 1'b0;
        repeat (10) @(posedge clk);
        keep = 1'b1;
        en = 1'b1;
        repeat (300) @(posedge clk);
        #200 rst_n = 1'b0;
        oscillating = 1'b0;
        toggling = 1'b1;
        repeat (200) @(posedge clk);
        report("reset during a search, inputs toggling");

        // release again with the inputs driven, and enable with keep
        toggling = 1'b0;
        #200;
        en   = 1'b0;
        keep = 1'b1;
        sq   = 1'b0;
        repeat (3) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (5) @(posedge clk);
        en = 1'b1;
        oscillating = 1'b1;
        repeat (1300) @(posedge clk);
        report("second release and a search");

        sampling = 1'b0;
        $display("reset_unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
