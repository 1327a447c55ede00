// ---------------------------------------------------------------------------
// kistra_decoder.sv: one-hot tap select from the threshold code
// ---------------------------------------------------------------------------

module kistra_decoder (
    input  logic [3:0]  code,
    output logic [15:0] sel
);

    always_comb begin
        sel       = '0;
        sel[code] = 1'b1;
    end

endmodule
