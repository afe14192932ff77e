// imagquad model over every code

`timescale 1ns / 1ps

// Icarus cannot pass a string parameter on to a string parameter, so the files come as macros.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS ""
`endif
`ifndef MODEL_EDGES
`define MODEL_EDGES "edges.txt"
`endif

module model_tb #(
    parameter real   EN_NS   = 10_000.0,
    parameter real   RUN_NS  = 50_000.0,
    parameter real   STOP_NS = 2_000_000.0,
    parameter real   TIME_STEP_NS = 10.0
);

    localparam int CODES = 64;

    logic en  = 1'b0;
    logic run = 1'b0;
    logic sq [CODES];
    int   file;

    // one model a code, all started together
    for (genvar k = 0; k < CODES; k++) begin : chip
        real vi;
        real vq;
        imagquad_analog #(.PARAMS(`MODEL_PARAMS), .STEP_NS(TIME_STEP_NS)) dut (
            .en(en), .run(run), .code(6'(k)), .vi(vi), .vq(vq), .sq(sq[k])
        );

        // log each rising edge of sq after run, with the envelope
        always @(posedge sq[k])
            if (run) $fdisplay(file, "%0d %.3f %.6f", k, $realtime, dut.amplitude);
    end

    initial begin
        file = $fopen(`MODEL_EDGES, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", `MODEL_EDGES);
        $fdisplay(file, "# code time_ns amplitude_v, run at %.3f ns", RUN_NS);
        $display("model_tb: en at %.0f ns, run at %.0f ns, stop at %.0f ns", EN_NS, RUN_NS, STOP_NS);
        #(EN_NS) en = 1'b1;
        #(RUN_NS - EN_NS) run = 1'b1;
        #(STOP_NS - RUN_NS);
        $fdisplay(file, "# end");
        $fclose(file);
        $display("model_tb: done");
        $finish;
    end

endmodule
