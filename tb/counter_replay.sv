// =============================================================================
// counter_replay.sv    counter driven by the edges of a test-mode record
// =============================================================================
`timescale 1ns/1ps

// The counter only listens to the analog circuit, so a transient without it
// can be replayed through the RTL afterwards. Each line of +events is
// "time_ns pin level", in time order, for pins test, run and osc.
module counter_replay;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       test  = 1'b0;
    logic       run   = 1'b0;
    logic       osc   = 1'b0;
    logic [9:0] count;
    logic       done;

    counter dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .run   (run),
        .osc   (osc),
        .count (count),
        .done  (done)
    );

    // ---- the bench's clock and reset ----------------------------------------

    // 10 MHz rising through VDD/2 at 51 ns, reset released at +reset_ns
    // (201 ns by default), as in the co-simulated benches
    initial begin
        #51;
        forever begin
            clk = 1'b1;
            #50 clk = 1'b0;
            #50;
        end
    end

    initial begin
        real reset_ns;
        if (!$value$plusargs("reset_ns=%f", reset_ns))
            reset_ns = 201.0;
        #(reset_ns) rst_n = 1'b1;
    end

    // ---- edges of the record -----------------------------------------------

    initial begin
        string       path;
        logic [31:0] pin;
        real         stop_ns, at_ns, last_ns;
        int          file, level, read, line;

        if (!$value$plusargs("events=%s", path) || !$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "usage: vvp counter_replay.vvp +events=FILE +stop_ns=T [+reset_ns=T]");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        last_ns = 0.0;
        line = 0;
        while (!$feof(file)) begin
            read = $fscanf(file, "%f %s %d\n", at_ns, pin, level);
            line = line + 1;
            if (read == -1)
                break;
            if (read != 3 || !(level == 0 || level == 1) || at_ns < last_ns || at_ns > stop_ns)
                $fatal(1, "%s:%0d: not an edge in time order before the stop", path, line);
            #(at_ns - last_ns);
            last_ns = at_ns;
            case (pin)
                "test":  test = level[0];
                "run":   run  = level[0];
                "osc":   osc  = level[0];
                default: $fatal(1, "%s:%0d: unknown pin %0s", path, line, pin);
            endcase
        end
        $fclose(file);

        #(stop_ns - last_ns);
        if (^{done, count} === 1'bx)
            $fatal(1, "counter outputs unknown at %0.1f ns", stop_ns);
        $display("done = %0d", done);
        $display("count = %0d", count);
        $finish;
    end

endmodule
