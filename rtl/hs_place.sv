// Least-error choice over ascending candidates, ties broken at the middle of the longest tied run.
`timescale 1ps / 1ps

module hs_place #(
    parameter int ERROR_WIDTH = 14
) (
    input  logic                   CLK,
    input  logic                   RSTN,
    input  logic                   CLEAR,  // before the first candidate
    input  logic                   STEP,   // one candidate, in ascending order of VALUE with step 1
    input  logic                   TAKEN,  // VALUE is no candidate and splits runs
    input  logic signed [7:0]      VALUE,
    input  logic [ERROR_WIDTH-1:0] ERROR,
    output logic                   FOUND,
    output logic signed [7:0]      BEST    // middle of the first longest run of least error
);

    logic [ERROR_WIDTH-1:0] least;
    logic signed [7:0]      run_start;
    logic [7:0]             run_length;
    logic                   run_open;
    logic signed [7:0]      best_start;
    logic [7:0]             best_length;

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            FOUND       <= 1'b0;
            least       <= '0;
            run_start   <= '0;
            run_length  <= '0;
            run_open    <= 1'b0;
            best_start  <= '0;
            best_length <= '0;
        end else if (CLEAR) begin
            FOUND    <= 1'b0;
            run_open <= 1'b0;
        end else if (STEP) begin
            if (TAKEN) begin
                run_open <= 1'b0;
            end else if (!FOUND || ERROR < least) begin
                FOUND       <= 1'b1;
                least       <= ERROR;
                run_start   <= VALUE;
                run_length  <= 8'd1;
                run_open    <= 1'b1;
                best_start  <= VALUE;
                best_length <= 8'd1;
            end else if (ERROR == least) begin
                // a later run of equal length leaves the first one in place
                if (run_open) begin
                    run_length <= run_length + 8'd1;
                    if (run_length + 8'd1 > best_length) begin
                        best_start  <= run_start;
                        best_length <= run_length + 8'd1;
                    end
                end else begin
                    run_start  <= VALUE;
                    run_length <= 8'd1;
                    run_open   <= 1'b1;
                end
            end else begin
                run_open <= 1'b0;
            end
        end
    end

    // lower middle for an even length
    assign BEST = best_start + signed'(8'((best_length - 8'd1) >> 1));

endmodule
