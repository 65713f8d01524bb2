// March C- controller

`timescale 1ns/1ps

module march_c #(
    parameter int WORDS = 64
) (
    input  wire        clk,
    input  wire        rst_n,
    input  wire        enable,
    input  wire        start,
    input  wire  [3:0] dout,
    output logic       op_read,
    output logic       op_write,
    output logic [5:0] op_addr,
    output logic [3:0] op_data,
    output logic       done,
    output logic       fail
);

    localparam logic [5:0] LAST = 6'(WORDS - 1);

    typedef enum logic [1:0] {IDLE, RUN, DRAIN, DONE} state_t;

    state_t     state;
    logic [2:0] element;
    logic       step;
    logic [5:0] address;
    logic       check_valid;
    logic [3:0] check_data;

    logic       down;
    logic       two_steps;
    logic       reading;
    logic       value;
    logic       last_address;

    // decode the march position
    // Elements 0 to 5 are up(w0), up(r0,w1), up(r1,w0), down(r0,w1),
    // down(r1,w0) and up(r0). Step 0 of elements 1 to 5 is the read.
    always_comb begin
        down         = (element == 3'd3) || (element == 3'd4);
        two_steps    = (element >= 3'd1) && (element <= 3'd4);
        reading      = (element != 3'd0) && !step;
        value        = (element == 3'd2 || element == 3'd4) ? !step
                     : (element == 3'd1 || element == 3'd3) ? step
                     : 1'b0;
        last_address = down ? (address == 6'd0) : (address == LAST);
    end

    // drive one operation a cycle
    assign op_read  = (state == RUN) && reading;
    assign op_write = (state == RUN) && !reading;
    assign op_addr  = address;
    assign op_data  = {4{value}};

    // step through the march
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            element <= 3'd0;
            step    <= 1'b0;
            address <= 6'd0;
            done    <= 1'b0;
        end else if (!enable) begin
            state   <= IDLE;
            element <= 3'd0;
            step    <= 1'b0;
            address <= 6'd0;
            done    <= 1'b0;
        end else begin
            case (state)
                IDLE: if (start) begin
                    state   <= RUN;
                    element <= 3'd0;
                    step    <= 1'b0;
                    address <= 6'd0;
                    done    <= 1'b0;
                end

                RUN: if (two_steps && !step) begin
                    step <= 1'b1;
                end else if (!last_address) begin
                    step    <= 1'b0;
                    address <= down ? address - 6'd1 : address + 6'd1;
                end else if (element != 3'd5) begin
                    step    <= 1'b0;
                    element <= element + 3'd1;
                    address <= (element == 3'd2 || element == 3'd3) ? LAST : 6'd0;
                end else begin
                    state <= DRAIN;
                end

                // the last read is compared on this edge
                DRAIN: begin
                    state <= DONE;
                    done  <= 1'b1;
                end

                DONE: if (!start) state <= IDLE;

                default: state <= IDLE;
            endcase
        end
    end

    // compare each read one cycle after the macro registers it
    // The test is written as an if with the fail in its else branch, so that
    // an unknown dout in simulation counts as a miss.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check_valid <= 1'b0;
            check_data  <= 4'd0;
            fail        <= 1'b0;
        end else if (!enable) begin
            check_valid <= 1'b0;
            check_data  <= 4'd0;
            fail        <= 1'b0;
        end else begin
            if (state == IDLE && start) begin
                fail <= 1'b0;
            end else if (check_valid) begin
                if (dout == check_data) begin
                end else begin
                    fail <= 1'b1;
                end
            end
            check_valid <= op_read;
            check_data  <= op_data;
        end
    end
endmodule
