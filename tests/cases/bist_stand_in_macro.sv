// Ideal macro for the tests of bist_bench

`timescale 1ns/1ps

module sram64x4 (
    input  wire        clk,
    input  wire        cen,
    input  wire        wen,
    input  wire  [5:0] addr,
    input  wire  [3:0] din,
    output logic [3:0] dout,
    output real        standby_ua
);

    logic [3:0] cells [0:63];

    initial standby_ua = 0.0;

    always @(posedge clk) begin
        if (cen === 1'b0 && wen === 1'b0)
            cells[addr] <= din;
        else if (cen === 1'b0 && wen === 1'b1)
            dout <= #2.9 cells[addr];
    end
endmodule
