// Self-test testbench at 50 MHz

`timescale 1ns/1ps

module bist_tb;

    localparam int WORDS = 64;
    localparam real PERIOD_NS = 20.0;
    localparam int TIMEOUT_CYCLES = 10 * WORDS + 40;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_mode = 1'b0;
    logic       bist_start = 1'b0;
    logic       cen = 1'b1;
    logic       wen = 1'b1;
    logic [5:0] addr = 6'd0;
    logic [3:0] din = 4'd0;

    wire        bist_done;
    wire        bist_fail;
    wire        sram_cen;
    wire        sram_wen;
    wire  [5:0] sram_addr;
    wire  [3:0] sram_din;
    wire  [3:0] sram_dout;

    integer     trace;
    string      trace_path;
    logic       read_pending = 1'b0;
    logic [5:0] read_address;
    int         cycles;

    always #(PERIOD_NS / 2) clk = !clk;

    sram64x4_bist #(.WORDS(WORDS)) dut (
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

`ifdef BENCH_MEMORY
    fault_memory memory (
        .clk  (clk),
        .cen  (sram_cen),
        .wen  (sram_wen),
        .addr (sram_addr),
        .din  (sram_din),
        .dout (sram_dout)
    );
`else
    real standby_ua;

    sram64x4 macro (
        .clk        (clk),
        .cen        (sram_cen),
        .wen        (sram_wen),
        .addr       (sram_addr),
        .din        (sram_din),
        .dout       (sram_dout),
        .standby_ua (standby_ua)
    );
`endif

    // log every operation that the macro registers
    // A read is logged one edge later with the data that the controller
    // compares at that edge.
    always @(posedge clk) begin
        if (trace != 0) begin
            if (read_pending)
                $fdisplay(trace, "r %h %h", read_address, sram_dout);
            read_pending = 1'b0;
            if (sram_cen === 1'b0 && sram_wen === 1'b0) begin
                $fdisplay(trace, "w %h %h", sram_addr, sram_din);
            end else if (sram_cen === 1'b0 && sram_wen === 1'b1) begin
                read_pending = 1'b1;
                read_address = sram_addr;
            end else if (sram_cen !== 1'b1) begin
                $fdisplay(trace, "? %h %h %b%b", sram_addr, sram_din, sram_cen, sram_wen);
            end
        end
    end

    // reset, enter test mode and run the March
    // Every input moves just after a falling edge, well clear of the
    // macro's window at the rising edge.
    initial begin
        if (!$value$plusargs("trace=%s", trace_path))
            $fatal(1, "bist_tb: no +trace given");
        trace = $fopen(trace_path, "w");
        if (trace == 0)
            $fatal(1, "bist_tb: cannot write %s", trace_path);

        repeat (2) @(negedge clk);
        #1 rst_n = 1'b1;
        @(negedge clk);
        #1 test_mode = 1'b1;
        @(negedge clk);
        #1 bist_start = 1'b1;

        cycles = 0;
        while (bist_done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        $display("done_cycles = %0d", cycles);

        // watch for stray operations after done
        repeat (4) @(negedge clk);
        $display("bist_done = %b", bist_done);
        $display("bist_fail = %b", bist_fail);
        $fclose(trace);
        trace = 0;
        $display("bist_tb finished");
        $finish;
    end
endmodule
