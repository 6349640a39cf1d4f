module snipad_trim (
    input logic clk
    output logic trim
);
endmodule
