// sram64x4 model with one address bit tied

`timescale 1ns/1ps

module sram64x4_alias #(parameter int alias_bit = 0, parameter bit alias_level = 0) (
    input wire clk,
    input wire cen,
    input wire wen,
    input wire [5:0] addr,
    input wire [3:0] din,
    output logic [3:0] dout,
    output real standby_ua
);
    logic [5:0] aliased;

    always_comb begin
        aliased = addr;
        aliased[alias_bit] = alias_level;
    end

    sram64x4 memory (.clk, .cen, .wen, .addr(aliased), .din, .dout, .standby_ua);
endmodule
