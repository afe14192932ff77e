// imagquad start-up trim

`timescale 1ns / 1ps

module imagquad_trim #(
    parameter int PRESET_CYCLES  = 32,
    parameter int WAIT_PERIODS   = 4,
    parameter int COUNT_PERIODS  = 16,
    parameter int TIMEOUT_CYCLES = 64,
    // A count above TARGET means slow, so the trial bit is kept. 159 puts the
    // centre of the final error band near 100 kHz for steps near 1.1%.
    parameter int TARGET         = 159,
    parameter logic [5:0] RESET_CODE = 6'd32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       keep,
    input  logic       sq,
    output logic [5:0] code,
    output logic       done,
    output logic       fail,
    output logic       run
);

    typedef enum logic [2:0] {IDLE, PRESET, SETTLE, JUDGE, HOLD} state_t;

    state_t     state;
    logic [1:0] reset_sync;
    logic [1:0] en_sync;
    logic [1:0] keep_sync;
    logic [2:0] sq_sync;
    logic       reset;
    logic       en_s;
    logic       keep_s;
    logic       sq_rise;

    logic [5:0] preset_timer;
    logic [6:0] idle_timer;
    logic [4:0] periods;
    logic [8:0] count;
    logic [5:0] result;
    logic [5:0] trial_bit;
    logic       run_q;
    logic       trim_valid;
    logic       use_held;
    logic       recount;

    logic [8:0] measured;
    logic [5:0] judged;

    // reset: asynchronous assert, synchronous release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset = !reset_sync[1];

    // synchronisers
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            en_sync   <= 2'b00;
            keep_sync <= 2'b00;
            sq_sync   <= 3'b000;
        end else begin
            en_sync   <= {en_sync[0], en};
            keep_sync <= {keep_sync[0], keep};
            sq_sync   <= {sq_sync[1:0], sq};
        end
    end
    assign en_s    = en_sync[1];
    assign keep_s  = keep_sync[1];
    assign sq_rise = sq_sync[1] && !sq_sync[2];

    // judgement of the running trial
    assign measured = count + 9'd1;
    assign judged   = (measured > TARGET) ? (result | trial_bit) : result;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state        <= IDLE;
            preset_timer <= '0;
            idle_timer   <= '0;
            periods      <= '0;
            count        <= '0;
            result       <= '0;
            trial_bit    <= '0;
            code         <= RESET_CODE;
            run_q        <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
            trim_valid   <= 1'b0;
            use_held     <= 1'b0;
            recount      <= 1'b0;
        end else if (!en_s) begin
            state <= IDLE;
            run_q <= 1'b0;
            done  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    state        <= PRESET;
                    preset_timer <= '0;
                    use_held     <= keep_s && trim_valid;
                    if (!(keep_s && trim_valid)) begin
                        // start a search
                        code       <= RESET_CODE;
                        result     <= '0;
                        trial_bit  <= 6'b100000;
                        fail       <= 1'b0;
                        trim_valid <= 1'b0;
                        recount    <= 1'b0;
                    end
                end

                PRESET: begin
                    preset_timer <= preset_timer + 6'd1;
                    if (preset_timer == 6'(PRESET_CYCLES - 1)) begin
                        run_q      <= 1'b1;
                        periods    <= '0;
                        idle_timer <= '0;
                        if (use_held) begin
                            state <= HOLD;
                            done  <= 1'b1;
                        end else begin
                            state <= SETTLE;
                        end
                    end
                end

                SETTLE, JUDGE: begin
                    count      <= (count == '1) ? count : count + 9'd1;
                    idle_timer <= sq_rise ? '0 : idle_timer + 7'd1;

                    if (!sq_rise && idle_timer == 7'(TIMEOUT_CYCLES - 1)) begin
                        // no sq edge: give up on the reset code
                        state      <= HOLD;
                        code       <= RESET_CODE;
                        fail       <= 1'b1;
                        done       <= 1'b1;
                        trim_valid <= 1'b0;
                    end else if (sq_rise && state == SETTLE) begin
                        periods <= periods + 5'd1;
                        if (periods == 5'(WAIT_PERIODS - 1)) begin
                            state   <= JUDGE;
                            periods <= '0;
                            count   <= '0;
                        end
                    end else if (sq_rise) begin
                        periods <= periods + 5'd1;
                        if (periods == 5'(COUNT_PERIODS - 1)) begin
                            periods <= '0;
                            count   <= '0;
                            result  <= judged;
                            if (recount) begin
                                // second count of code 32, with the amplitude settled:
                                // slow keeps 32, fast gives 31
                                state      <= HOLD;
                                code       <= (measured > TARGET) ? 6'd32 : 6'd31;
                                done       <= 1'b1;
                                trim_valid <= 1'b1;
                            end else if (trial_bit == 6'b000001 && judged == 6'd32) begin
                                // Bit 5 was judged in the first count, while the envelope
                                // still sags after run and the oscillator reads slow. A
                                // search that kept it and rejected every later bit may
                                // belong at 31, so count code 32 once more.
                                recount <= 1'b1;
                                code    <= 6'd32;
                            end else if (trial_bit == 6'b000001) begin
                                state      <= HOLD;
                                code       <= judged;
                                done       <= 1'b1;
                                trim_valid <= 1'b1;
                            end else begin
                                trial_bit <= trial_bit >> 1;
                                code      <= judged | (trial_bit >> 1);
                            end
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // run falls with en at once, without waiting for the clock
    assign run = run_q && en;

endmodule
