// Bench memory with one injected fault

`timescale 1ns/1ps

module fault_memory #(
    parameter real ACCESS_NS = 3.0
) (
    input  wire        clk,
    input  wire        cen,
    input  wire        wen,
    input  wire  [5:0] addr,
    input  wire  [3:0] din,
    output logic [3:0] dout
);

    typedef enum {
        NONE, STUCK_AT, TRANSITION, NO_CELL, SHARED_CELL, TWO_CELLS,
        INVERSION, IDEMPOTENT, STATE
    } kind_t;

    kind_t       kind;
    logic [3:0]  cells [0:63];
    int          address;
    int          other;
    int          aggressor;
    int          victim;
    int          bit_index;
    int          value;
    int          state;
    logic        on_rise;
    logic        read_holds;
    logic        read_value;
    logic        combine_and;

    // read one integer setting or stop
    function automatic int setting(string name, int low, int high);
        int result;
        if (!$value$plusargs({name, "=%d"}, result))
            $fatal(1, "fault_memory: fault %s needs +%s", kind.name(), name);
        if (result < low || result > high)
            $fatal(1, "fault_memory: +%s=%0d is outside %0d to %0d", name, result, low, high);
        return result;
    endfunction

    // read one word setting or stop
    function automatic string word_setting(string name);
        string result;
        if (!$value$plusargs({name, "=%s"}, result))
            $fatal(1, "fault_memory: fault %s needs +%s", kind.name(), name);
        return result;
    endfunction

    // read the fault
    initial begin
        string fault;
        string word;

        if (!$value$plusargs("fault=%s", fault))
            $fatal(1, "fault_memory: no +fault given");
        if (fault == "none")             kind = NONE;
        else if (fault == "stuck_at")    kind = STUCK_AT;
        else if (fault == "transition")  kind = TRANSITION;
        else if (fault == "no_cell")     kind = NO_CELL;
        else if (fault == "shared_cell") kind = SHARED_CELL;
        else if (fault == "two_cells")   kind = TWO_CELLS;
        else if (fault == "inversion")   kind = INVERSION;
        else if (fault == "idempotent")  kind = IDEMPOTENT;
        else if (fault == "state")       kind = STATE;
        else $fatal(1, "fault_memory: unknown fault '%s'", fault);

        case (kind)
            STUCK_AT: begin
                address   = setting("address", 0, 63);
                bit_index = setting("bit", 0, 3);
                value     = setting("value", 0, 1);
            end
            TRANSITION: begin
                address   = setting("address", 0, 63);
                bit_index = setting("bit", 0, 3);
                word      = word_setting("blocked");
                if (word != "rise" && word != "fall")
                    $fatal(1, "fault_memory: +blocked must be rise or fall, not '%s'", word);
                on_rise = (word == "rise");
            end
            NO_CELL: begin
                address = setting("address", 0, 63);
                word    = word_setting("read");
                if (word != "0" && word != "1" && word != "hold")
                    $fatal(1, "fault_memory: +read must be 0, 1 or hold, not '%s'", word);
                read_holds = (word == "hold");
                read_value = (word == "1");
            end
            SHARED_CELL, TWO_CELLS: begin
                address = setting("address", 0, 63);
                other   = setting("other", 0, 63);
                if (other == address)
                    $fatal(1, "fault_memory: +other must differ from +address");
                if (kind == TWO_CELLS) begin
                    word = word_setting("combine");
                    if (word != "and" && word != "or")
                        $fatal(1, "fault_memory: +combine must be and or or, not '%s'", word);
                    combine_and = (word == "and");
                end
            end
            INVERSION, IDEMPOTENT, STATE: begin
                aggressor = setting("aggressor", 0, 63);
                victim    = setting("victim", 0, 63);
                bit_index = setting("bit", 0, 3);
                if (victim == aggressor)
                    $fatal(1, "fault_memory: +victim must differ from +aggressor");
                if (kind == STATE) begin
                    state = setting("state", 0, 1);
                end else begin
                    word = word_setting("edge");
                    if (word != "rise" && word != "fall")
                        $fatal(1, "fault_memory: +edge must be rise or fall, not '%s'", word);
                    on_rise = (word == "rise");
                end
                if (kind != INVERSION)
                    value = setting("value", 0, 1);
            end
            default: ;
        endcase

        // power up at data 0
        for (int word_address = 0; word_address < 64; word_address++)
            cells[word_address] = 4'b0000;
        hold_faults();
    end

    // apply the faults that hold a cell at a level
    function automatic void hold_faults();
        if (kind == STUCK_AT)
            cells[address][bit_index] = value[0];
        if (kind == STATE && cells[aggressor][bit_index] == state[0])
            cells[victim][bit_index] = value[0];
    endfunction

    // write one cell word through the cell faults
    function automatic void write_word(int word_address, logic [3:0] data);
        logic [3:0] previous;
        logic [3:0] written;
        logic       changed;

        previous = cells[word_address];
        written  = data;
        if (kind == TRANSITION && word_address == address) begin
            if (on_rise && !previous[bit_index] && written[bit_index])
                written[bit_index] = 1'b0;
            if (!on_rise && previous[bit_index] && !written[bit_index])
                written[bit_index] = 1'b1;
        end
        cells[word_address] = written;

        if ((kind == INVERSION || kind == IDEMPOTENT) && word_address == aggressor) begin
            changed = on_rise ? (!previous[bit_index] && written[bit_index])
                              : (previous[bit_index] && !written[bit_index]);
            if (changed) begin
                if (kind == INVERSION)
                    cells[victim][bit_index] = !cells[victim][bit_index];
                else
                    cells[victim][bit_index] = value[0];
            end
        end
        hold_faults();
    endfunction

    // serve one operation a rising edge
    // The decoder faults decide which cell words an address reaches.
    always @(posedge clk) begin
        if (cen === 1'b0) begin
            if (kind == NO_CELL && addr == address) begin
                if (wen !== 1'b0 && !read_holds)
                    dout <= #(ACCESS_NS) {4{read_value}};
            end else if (kind == SHARED_CELL && addr == other) begin
                if (wen === 1'b0)
                    write_word(address, din);
                else
                    dout <= #(ACCESS_NS) cells[address];
            end else if (kind == TWO_CELLS && addr == address) begin
                if (wen === 1'b0) begin
                    write_word(address, din);
                    write_word(other, din);
                end else begin
                    dout <= #(ACCESS_NS) combine_and ? cells[address] & cells[other]
                                                     : cells[address] | cells[other];
                end
            end else if (wen === 1'b0) begin
                write_word(addr, din);
            end else begin
                dout <= #(ACCESS_NS) cells[addr];
            end
        end
    end
endmodule
