// globoost control logic

module globoost_ctrl (
    input  logic clk,
    input  logic en,
    input  logic cmp,
    output logic en1,
    output logic en2,
    output logic byp,
    output logic ready
);

    logic sync1;
    logic enabled;
    logic armed;
    logic pumped;

    // EN resets every flop while low and is synchronised through two flops.
    // Each flop is qualified through its D input by the synchronised enable, so
    // that no reset is released next to a clock edge that the flop samples.

    // rising edge: synchroniser, CMP sample for PH2, READY
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            sync1   <= 1'b0;
            enabled <= 1'b0;
            en2     <= 1'b0;
            armed   <= 1'b0;
            ready   <= 1'b0;
        end else begin
            sync1   <= 1'b1;
            enabled <= sync1;
            en2     <= enabled & cmp;
            armed   <= enabled;
            ready   <= enabled & (ready | (armed & ~en2));
        end
    end

    // Falling edge: PH1 follows only a PH2 that ran, so a burst always ends
    // with PH1 and resumes with PH2. The stage bypass holds until one whole PH1
    // has run.
    always_ff @(negedge clk or negedge en) begin
        if (!en) begin
            en1    <= 1'b0;
            pumped <= 1'b0;
        end else begin
            en1    <= enabled & en2;
            pumped <= enabled & (pumped | en1);
        end
    end

    assign byp = ~pumped;

endmodule
