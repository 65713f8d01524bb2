// Reset test of the self-test wrapper

`timescale 1ns/1ps

module bist_reset_tb;

    localparam real PERIOD_NS = 20.0;

    logic       clk = 1'b0;
    logic       clock_on = 1'b0;
    logic       rst_n;
    logic       test_mode;
    logic       bist_start;
    logic       cen;
    logic       wen;
    logic [5:0] addr;
    logic [3:0] din;
    logic [3:0] sram_dout;

    wire        bist_done;
    wire        bist_fail;
    wire        sram_cen;
    wire        sram_wen;
    wire  [5:0] sram_addr;
    wire  [3:0] sram_din;

    int         unknown_total = 0;

    sram64x4_bist dut (
        .clk        (clk),
        .rst_n      (rst_n),
        .test_mode  (test_mode),
        .bist_start (bist_start),
        .bist_done  (bist_done),
        .bist_fail  (bist_fail),
        .cen        (cen),
        .wen        (wen),
        .addr       (addr),
        .din        (din),
        .sram_cen   (sram_cen),
        .sram_wen   (sram_wen),
        .sram_addr  (sram_addr),
        .sram_din   (sram_din),
        .sram_dout  (sram_dout)
    );

    always #(PERIOD_NS / 2) if (clock_on) clk = !clk;

    // count the unknown bits of every output
    task automatic check(string label);
        logic [13:0] outputs;
        int          unknown;
        string       names;

        outputs = {bist_done, bist_fail, sram_cen, sram_wen, sram_addr, sram_din};
        unknown = 0;
        names = "";
        for (int index = 0; index < 14; index++) begin
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                unknown++;
        end
        if (^bist_done === 1'bx)  names = {names, " bist_done"};
        if (^bist_fail === 1'bx)  names = {names, " bist_fail"};
        if (^sram_cen === 1'bx)   names = {names, " sram_cen"};
        if (^sram_wen === 1'bx)   names = {names, " sram_wen"};
        if (^sram_addr === 1'bx)  names = {names, " sram_addr"};
        if (^sram_din === 1'bx)   names = {names, " sram_din"};
        $display("check %s: %0d unknown bits%s", label, unknown, names);
        unknown_total += unknown;
    endtask

    // power up in one mode and apply reset
    // The macro is absent, so its data out stays unknown throughout. In test
    // mode the functional pins are unknown too, since the muxes must ignore them.
    initial begin
        string mode;
        logic  test;

        if (!$value$plusargs("mode=%s", mode))
            $fatal(1, "bist_reset_tb: no +mode given");
        if (mode == "test")
            test = 1'b1;
        else if (mode == "functional")
            test = 1'b0;
        else
            $fatal(1, "bist_reset_tb: +mode must be test or functional, not '%s'", mode);

        test_mode = test;
        bist_start = 1'b0;
        sram_dout = 4'bxxxx;
        if (test) begin
            cen = 1'bx;
            wen = 1'bx;
            addr = 6'bxxxxxx;
            din = 4'bxxxx;
        end else begin
            cen = 1'b1;
            wen = 1'b0;
            addr = 6'b101101;
            din = 4'b0110;
        end

        #(PERIOD_NS) rst_n = 1'b0;
        #(PERIOD_NS / 4) check({mode, " mode, reset, clock stopped"});

        clock_on = 1'b1;
        repeat (2) @(posedge clk);
        #(PERIOD_NS / 4) check({mode, " mode, reset, clock running"});

        @(negedge clk) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #(PERIOD_NS / 4) check({mode, " mode, after reset, rising edge"});
        @(negedge clk);
        #(PERIOD_NS / 4) check({mode, " mode, after reset, falling edge"});

        $display("unknown_outputs = %0d", unknown_total);
        $display("bist_reset_tb finished");
        $finish;
    end
endmodule
