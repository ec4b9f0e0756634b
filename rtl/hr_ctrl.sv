// hoist-rail pump controller

module hr_ctrl (
    input  logic clk,
    input  logic en,
    input  logic late,
    output logic clk_run,
    output logic dis,
    output logic dis_b
);

    logic en_meta;
    logic en_sync;
    logic en_latched;

    // Synchronise enable release
    always_ff @(posedge clk or negedge en) begin
        if (!en) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // Latch while clk is high
    // The latch is cleared while en is low. Without the clear it could keep a 1
    // through a stopped-low clock, and clk_run would then fall as soon as en rises.
    always_latch begin
        if (!en)
            en_latched = 1'b0;
        else if (clk)
            en_latched = en_sync;
    end

    // Gate the clock, stopping high
    assign clk_run = clk | ~en_latched | ~en;

    // Discharge after the chain delay
    assign dis   = ~en & late;
    assign dis_b = ~dis;

endmodule
