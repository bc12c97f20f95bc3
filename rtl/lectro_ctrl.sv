// Trim registers, range synchroniser and per-range decoder of the oscillator.
// The host writes a 5-bit code for each range on the rising edge of trim_we.
// While en is low the oscillator clock is stopped, so the range flops load the
// range pin directly through their asynchronous set and clear. While running, a
// new range passes two flops on the rising clk edge and lands just after a
// phase swap, when the newly charging capacitor is still near 0 V.
`timescale 1ns / 1ps

module lectro_ctrl (
    input  logic        rst_n,
    input  logic        en,
    input  logic [4:0]  trim,
    input  logic        trim_we,
    input  logic        trim_range,
    input  logic        range,
    input  logic        clk,
    output logic        rng,
    output logic [30:0] tf,
    output logic [30:0] ts
);

    localparam logic [4:0] ResetCode = 5'd17;

    // trim registers
    logic [4:0] code_fast;
    logic [4:0] code_slow;

    always_ff @(posedge trim_we or negedge rst_n) begin
        if (!rst_n) begin
            code_fast <= ResetCode;
            code_slow <= ResetCode;
        end else if (trim_range) begin
            code_slow <= trim;
        end else begin
            code_fast <= trim;
        end
    end

    // range synchroniser
    logic load_zero;
    logic load_one;
    logic range_meta;
    logic range_sync;

    assign load_zero = !rst_n || (!en && !range);
    assign load_one  = rst_n && !en && range;

    always_ff @(posedge clk or posedge load_zero or posedge load_one) begin
        if (load_zero) begin
            range_meta <= 1'b0;
            range_sync <= 1'b0;
        end else if (load_one) begin
            range_meta <= 1'b1;
            range_sync <= 1'b1;
        end else begin
            range_meta <= range;
            range_sync <= range_meta;
        end
    end

    assign rng = range_sync;

    // thermometer decoders, one table a range
    logic [4:0] units_fast;
    logic [4:0] units_slow;

    assign units_fast = 5'd31 - code_fast;
    assign units_slow = 5'd31 - code_slow;

    always_comb begin
        for (int i = 0; i < 31; i++) begin
            tf[i] = !rng && (i < units_fast);
            ts[i] = rng && (i < units_slow);
        end
    end

endmodule
