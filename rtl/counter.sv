// =============================================================================
// counter.sv    test-mode oscillation period counter
// =============================================================================
`timescale 1ns/1ps

module counter (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       run,
    input  logic       osc,
    output logic [9:0] count,
    output logic       done
);

    localparam logic [8:0] SETTLE_CYCLES = 9'd200;
    localparam logic [4:0] LAST_EDGE     = 5'd31;
    localparam logic [9:0] COUNT_MAX     = 10'd1023;

    localparam logic [1:0] SETTLE  = 2'd0;
    localparam logic [1:0] ARM     = 2'd1;
    localparam logic [1:0] MEASURE = 2'd2;
    localparam logic [1:0] HOLD    = 2'd3;

    logic [1:0] test_sync;
    logic [1:0] run_sync;
    logic [2:0] osc_sync;
    logic       osc_rise;
    logic [1:0] phase;
    logic [8:0] timer;
    logic [4:0] edges;
    logic [9:0] periods;

    // ---- synchronisers ------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= '0;
            run_sync  <= '0;
            osc_sync  <= '0;
        end else begin
            test_sync <= {test_sync[0], test};
            run_sync  <= {run_sync[0], run};
            osc_sync  <= {osc_sync[1:0], osc};
        end
    end

    assign osc_rise = osc_sync[1] & ~osc_sync[2];

    // ---- settle after the sample phase, then count 32 periods --------------------------------------

    // test is taken through its own synchroniser, so TEST = 0 clears the
    // outputs two to three clocks after it falls.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase   <= SETTLE;
            timer   <= '0;
            edges   <= '0;
            periods <= '0;
            done    <= 1'b0;
        end else if (!test_sync[1]) begin
            phase   <= SETTLE;
            timer   <= '0;
            edges   <= '0;
            periods <= '0;
            done    <= 1'b0;
        end else begin
            case (phase)
                // run rises when the sample phase is over and the kick
                // starts the oscillation, which may be 30 us after TEST
                // when TEST is high through power-up
                SETTLE: begin
                    if (!run_sync[1]) begin
                        timer <= '0;
                    end else begin
                        timer <= timer + 9'd1;
                        if (timer == SETTLE_CYCLES - 9'd1)
                            phase <= ARM;
                    end
                end

                ARM: begin
                    if (osc_rise)
                        phase <= MEASURE;
                end

                MEASURE: begin
                    if (periods != COUNT_MAX)
                        periods <= periods + 10'd1;
                    if (osc_rise) begin
                        edges <= edges + 5'd1;
                        if (edges == LAST_EDGE) begin
                            phase <= HOLD;
                            done  <= 1'b1;
                        end
                    end
                end

                default: ;
            endcase
        end
    end

    // ---- outputs ------------------------------------------------------------

    // COUNT stays at zero until DONE, so its pins do not toggle at the clock
    // rate next to the oscillating filter.
    assign count = done ? periods : '0;

endmodule
