// d_cosim bit order, msb first: inputs = {good, pd, clk}, outputs = {ready, vref_release}
module eg_seq_cosim (
    input  logic [2:0] inputs,
    output logic [1:0] outputs
);

    eg_seq sequencer (
        .clk         (inputs[0]),
        .pd          (inputs[1]),
        .good        (inputs[2]),
        .vref_release(outputs[0]),
        .ready       (outputs[1])
    );

endmodule
