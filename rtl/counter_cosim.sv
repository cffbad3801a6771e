// =============================================================================
// counter_cosim.sv    counter with packed ports for d_cosim
// =============================================================================
`timescale 1ns/1ps

// d_cosim sees one input vector and one output vector, because vlnggen
// reorders separate ports.
module counter_cosim (
    input  logic [4:0]  pins_in,    // {rst_n, test, run, osc, clk}
    output logic [10:0] pins_out    // {done, count}
);

    counter core (
        .clk   (pins_in[0]),
        .osc   (pins_in[1]),
        .run   (pins_in[2]),
        .test  (pins_in[3]),
        .rst_n (pins_in[4]),
        .count (pins_out[9:0]),
        .done  (pins_out[10])
    );

endmodule
