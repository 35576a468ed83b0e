// Foulex capacitor-bank switch decoder

module fx_ctrl (
    input  logic       EN,
    input  logic       RANGE,
    input  logic [3:0] CODE,
    output logic [3:0] TW,
    output logic [3:0] TN,
    output logic       FN
);

    // wide bits follow the code while enabled
    assign TW = {4{EN}} & CODE;

    // narrow copies only in the narrow range
    assign FN = EN & RANGE;
    assign TN = {4{FN}} & CODE;

endmodule
