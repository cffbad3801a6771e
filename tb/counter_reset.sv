// =============================================================================
// counter_reset.sv    counter outputs known after reset, any inputs
// =============================================================================
`timescale 1ps/1ps

module counter_reset;

    localparam longint CLOCK  = 100_000;
    localparam int     TRIALS = 60;

    typedef enum int {ALL_UNKNOWN, ALL_LEVELS, MIXED} drive_t;

    logic       clk;
    logic       rst_n;
    logic       test;
    logic       run;
    logic       osc;
    logic [9:0] count;
    logic       done;

    int    unknowns;
    int    checks;
    int    unknown_before;
    int    done_at_reset;
    string stage;

    counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .run   (run),
        .osc   (osc),
        .count (count),
        .done  (done)
    );

    initial begin
        clk = 1'b0;
        forever #(CLOCK / 2) clk = ~clk;
    end

    // ---- random numbers ------------------------------------------------------

    logic [31:0] seed = 32'h5bd1_e995;

    function automatic longint draw(longint low, longint high);
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return low + longint'(seed) % (high - low + 1);
    endfunction

    // a point in the clock period clear of both edges
    function automatic longint offset();
        longint point = draw(1, CLOCK - 1);
        return point == CLOCK / 2 ? point + 1 : point;
    endfunction

    task automatic pass(longint clocks);
        for (longint i = 0; i < clocks; i++)
            @(posedge clk);
        #(offset());
    endtask

    // ---- inputs --------------------------------------------------------------

    function automatic logic level(drive_t drive);
        if (drive == ALL_UNKNOWN || (drive == MIXED && draw(0, 1) == 0))
            return 1'bx;
        return draw(0, 1) == 1;
    endfunction

    task automatic scramble(drive_t drive);
        test = level(drive);
        run  = level(drive);
        osc  = level(drive);
    endtask

    // a count under way, or finished, for the reset to land on
    task automatic busy(longint clocks);
        test = 1'b1;
        run  = 1'b1;
        for (longint i = 0; i < clocks; i++) begin
            osc = (i / 4) % 2 == 1;
            pass(1);
        end
    endtask

    // ---- check ---------------------------------------------------------------

    function automatic int unknown_bits();
        int bits = 0;
        for (int i = 0; i < 10; i++)
            bits += $isunknown(count[i]) ? 1 : 0;
        return bits + ($isunknown(done) ? 1 : 0);
    endfunction

    task automatic inspect();
        int bits = unknown_bits();
        checks++;
        if (bits != 0) begin
            unknowns += bits;
            $display("UNKNOWN %0t ps  %s  DONE %b COUNT %b", $time, stage, done, count);
        end
    endtask

    // ---- trials --------------------------------------------------------------

    // The first trial starts from power-up with every register unknown. Each
    // later one starts from a count under way or held.
    initial begin
        drive_t drive;
        int     hold, after;

        rst_n = 1'bx;
        scramble(ALL_UNKNOWN);
        pass(3);
        unknown_before = unknown_bits();

        for (int trial = 0; trial < TRIALS; trial++) begin
            if (trial > 0) begin
                rst_n = 1'b1;
                busy(draw(1, 600));
            end
            drive = drive_t'(trial % 3);
            scramble(drive);

            stage = $sformatf("trial %0d reset asserted", trial);
            done_at_reset += done === 1'b1 ? 1 : 0;
            rst_n = 1'b0;
            #1;
            inspect();

            stage = $sformatf("trial %0d reset held", trial);
            hold = int'(draw(1, 4));
            repeat (hold) begin
                pass(1);
                scramble(drive);
                inspect();
            end

            stage = $sformatf("trial %0d reset released", trial);
            rst_n = 1'b1;
            #1;
            inspect();

            stage = $sformatf("trial %0d after release", trial);
            after = int'(draw(2, 6));
            repeat (after) begin
                pass(1);
                scramble(drive);
                inspect();
            end
        end

        $display("%0d output bits unknown before the first reset, DONE high at %0d of %0d resets, %0d checks",
                 unknown_before, done_at_reset, TRIALS, checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
