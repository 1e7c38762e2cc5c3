// Two-flop synchroniser for signals entering a clock domain.
`timescale 1ps / 1ps

module hs_sync #(
    parameter int WIDTH = 1
) (
    input  logic             CLK,
    input  logic             RSTN,  // asynchronous clear
    input  logic [WIDTH-1:0] D,
    output logic [WIDTH-1:0] Q
);

    logic [WIDTH-1:0] meta;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            meta <= '0;
            Q    <= '0;
        end else begin
            meta <= D;
            Q    <= meta;
        end
    end

endmodule
