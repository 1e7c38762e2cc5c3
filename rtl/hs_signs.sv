// Decision table of the detector, formed one entry a cycle from the log-likelihood tables.
`timescale 1ps / 1ps

module hs_signs (
    input  logic         CLK,
    input  logic         RSTN,
    input  logic [383:0] LLR,      // entry k*4 + prev*2 + out, signed
    input  logic         CHANGED,  // a table entry is written at the next edge
    input  logic         HOLD,     // the detector is held, so SIGNS may change
    input  logic         HALF,     // half speed: the odd pair repeats the previous decision
    output logic [255:0] SIGNS,    // bit {pair, prev, phase B bits, phase A bits}
    output logic         READY     // SIGNS follows LLR
);

    // Entry i decides 1 when the six entries that its pattern selects sum
    // above zero, so a sum of exactly zero decides 0. The tables reset to
    // zero, which matches the reset value of SIGNS. The entries are formed
    // in ascending order and shifted in from the top, so entry i reaches
    // bit i with the last one.
    logic       dirty;
    logic       busy;
    logic [7:0] index;
    logic       decision;
    logic       pair;
    logic       previous;
    logic [5:0] pattern;
    logic       half_formed; // HALF that SIGNS was formed with
    logic       half_changed;

    assign half_changed = HALF != half_formed;
    assign pair         = index[7];
    assign previous     = index[6];
    assign pattern      = index[5:0];

    always_comb begin
        logic signed [10:0] sum;
        int                 slicer;
        int                 entry;
        sum = '0;
        for (int phase = 0; phase < 2; phase++)
            for (int level = 0; level < 3; level++) begin
                slicer = 3 * (2 * phase + pair) + level;
                entry  = 4 * slicer + 2 * previous + pattern[3 * phase + level];
                sum    = sum + 11'($signed(LLR[8 * entry +: 8]));
            end
        decision = (HALF && pair) ? previous : sum > 0;
    end

    always_ff @(posedge CLK or negedge RSTN) begin
        if (!RSTN) begin
            dirty       <= 1'b0;
            busy        <= 1'b0;
            index       <= '0;
            SIGNS       <= '0;
            half_formed <= 1'b0;
        end else begin
            if (busy) begin
                SIGNS <= {decision, SIGNS[255:1]};
                index <= index + 8'd1;
                if (index == 8'hFF)
                    busy <= 1'b0;
            end else if ((dirty || half_changed) && HOLD) begin
                busy        <= 1'b1;
                index       <= '0;
                half_formed <= HALF;
            end
            if (CHANGED)
                dirty <= 1'b1;
            else if (!busy && HOLD)
                dirty <= 1'b0;
        end
    end

    assign READY = !dirty && !busy && !half_changed && !CHANGED;

endmodule
