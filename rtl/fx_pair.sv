// Foulex dual receiver path enables

module fx_pair (
    input  logic EN,
    input  logic DUAL,
    output logic EN1,
    output logic EN2,
    output logic HOLD
);

    // path 1 runs whenever the receiver is enabled
    assign EN1 = EN;

    // path 2 runs only in the dual mode, and its outputs are held otherwise
    assign EN2 = EN & DUAL;
    assign HOLD = ~EN2;

endmodule
