// sram64x4 self-test wrapper

`timescale 1ns/1ps

module sram64x4_bist #(
    parameter int WORDS = 64
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        test_mode,
    input  wire        bist_start,
    output logic       bist_done,
    output logic       bist_fail,

    input  wire        cen,
    input  wire        wen,
    input  wire  [5:0] addr,
    input  wire  [3:0] din,

    output logic       sram_cen,
    output logic       sram_wen,
    output logic [5:0] sram_addr,
    output logic [3:0] sram_din,
    input  wire  [3:0] sram_dout
);

    logic       op_read;
    logic       op_write;
    logic [5:0] op_addr;
    logic [3:0] op_data;

    logic       test_cen;
    logic       test_wen;
    logic [5:0] test_addr;
    logic [3:0] test_din;

    // controller
    march_c #(.WORDS(WORDS)) controller (
        .clk      (clk),
        .rst_n    (rst_n),
        .enable   (test_mode),
        .start    (bist_start),
        .dout     (sram_dout),
        .op_read  (op_read),
        .op_write (op_write),
        .op_addr  (op_addr),
        .op_data  (op_data),
        .done     (bist_done),
        .fail     (bist_fail)
    );

    // launch the operation on the falling edge
    // The macro registers its inputs on the rising edge, so launching half a
    // period earlier meets its hold window by half a period.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_cen  <= 1'b1;
            test_wen  <= 1'b1;
            test_addr <= 6'd0;
            test_din  <= 4'd0;
        end else begin
            test_cen  <= !(op_read || op_write);
            test_wen  <= !op_write;
            test_addr <= op_addr;
            test_din  <= op_data;
        end
    end

    // select the functional pins or the controller
    assign sram_cen  = test_mode ? test_cen  : cen;
    assign sram_wen  = test_mode ? test_wen  : wen;
    assign sram_addr = test_mode ? test_addr : addr;
    assign sram_din  = test_mode ? test_din  : din;
endmodule
