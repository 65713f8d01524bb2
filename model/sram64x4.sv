// sram64x4 timed model

`timescale 1ns/1ps

module sram64x4 (
    input wire clk,
    input wire cen,
    input wire wen,
    input wire [5:0] addr,
    input wire [3:0] din,
    output logic [3:0] dout,
    output real standby_ua
);

    // input window around the rising edge, from the pin table
    localparam real setup_ns = 0.5;
    localparam real hold_ns = 0.5;

    // parameters of the corner
    string corner;
    real clk_to_wle_ns;
    real wle_to_sae_ns;
    real sae_to_dout_ns;
    real split_mv;
    real offset_sigma_mv;
    real standby_leakage_ua;

    // derived figures
    real access_ns;
    real split_needed_mv;
    bit read_valid;

    logic [3:0] memory [0:63];

    // read the parameter file
    // Every key must appear exactly once and nothing else may, so that a
    // file from another generator or a cut-off file stops the run.
    localparam int key_count = 7;
    string keys [key_count] = '{"corner", "clk_to_wle_ns", "wle_to_sae_ns", "sae_to_dout_ns",
                                "split_mv", "offset_sigma_mv", "standby_ua"};

    task automatic read_parameters;
        string path;
        string line;
        string key;
        string value;
        string rest;
        int file;
        int line_number;
        int fields;
        int position;
        int index;
        real number;
        bit seen [key_count];

        if (!$value$plusargs("sram64x4_params=%s", path))
            $fatal(1, "sram64x4: no parameter file, give +sram64x4_params=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sram64x4: cannot open parameter file '%s'", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;

            // drop the comment and blank lines
            position = 0;
            while (position < line.len() && line[position] != "#")
                position++;
            line = line.substr(0, position - 1);
            key = "";
            value = "";
            rest = "";
            fields = $sscanf(line, "%s %s %s", key, value, rest);
            if (fields <= 0)
                continue;
            if (fields != 2)
                $fatal(1, "sram64x4: %s line %0d: expected 'key value', got '%s'", path, line_number, line);

            // find the key
            index = -1;
            for (int candidate = 0; candidate < key_count; candidate++)
                if (keys[candidate] == key)
                    index = candidate;
            if (index < 0)
                $fatal(1, "sram64x4: %s line %0d: unknown key '%s'", path, line_number, key);
            if (seen[index])
                $fatal(1, "sram64x4: %s line %0d: key '%s' given twice", path, line_number, key);
            seen[index] = 1;

            if (index == 0) begin
                corner = value;
                continue;
            end
            if (!is_number(value))
                $fatal(1, "sram64x4: %s line %0d: '%s' is not a number", path, line_number, value);
            number = value.atoreal();
            case (index)
                1: clk_to_wle_ns = number;
                2: wle_to_sae_ns = number;
                3: sae_to_dout_ns = number;
                4: split_mv = number;
                5: offset_sigma_mv = number;
                6: standby_leakage_ua = number;
            endcase
        end
        $fclose(file);

        for (int candidate = 0; candidate < key_count; candidate++)
            if (!seen[candidate])
                $fatal(1, "sram64x4: %s has no key '%s'", path, keys[candidate]);
        if (clk_to_wle_ns <= 0 || wle_to_sae_ns <= 0 || sae_to_dout_ns <= 0)
            $fatal(1, "sram64x4: %s: every segment time must be above zero", path);
        if (offset_sigma_mv <= 0 || standby_leakage_ua < 0)
            $fatal(1, "sram64x4: %s: offset sigma must be above zero and standby current not negative", path);
    endtask

    // a decimal number, with an optional sign, point and exponent
    function automatic bit is_number(string text);
        int position;
        int digits;
        position = 0;
        digits = 0;
        if (position < text.len() && (text[position] == "-" || text[position] == "+"))
            position++;
        while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
            position++;
            digits++;
        end
        if (position < text.len() && text[position] == ".") begin
            position++;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
        end
        if (digits == 0)
            return 0;
        if (position < text.len() && (text[position] == "e" || text[position] == "E")) begin
            position++;
            if (position < text.len() && (text[position] == "-" || text[position] == "+"))
                position++;
            digits = 0;
            while (position < text.len() && text[position] >= "0" && text[position] <= "9") begin
                position++;
                digits++;
            end
            if (digits == 0)
                return 0;
        end
        return position == text.len();
    endfunction

    initial begin
        read_parameters();
        access_ns = clk_to_wle_ns + wle_to_sae_ns + sae_to_dout_ns;
        split_needed_mv = 6.4 * offset_sigma_mv + 30.0;
        read_valid = split_mv >= split_needed_mv;
        standby_ua = standby_leakage_ua;
        if (access_ns <= hold_ns)
            $fatal(1, "sram64x4: access of %.3f ns ends inside the input window", access_ns);
        $display("sram64x4: corner %s, access %.3f ns (%.3f + %.3f + %.3f), split %.1f mV against %.1f mV",
                 corner, access_ns, clk_to_wle_ns, wle_to_sae_ns, sae_to_dout_ns, split_mv, split_needed_mv);
        if (!read_valid)
            $display("sram64x4: the split is below its limit, so every read gives x");
    end

    // input window
    // A change less than setup_ns before an edge or less than hold_ns after
    // it spoils that edge's cycle. The check after the edge runs until the
    // window closes, so the cycle is settled only then.
    realtime edge_time = -1.0e9;
    realtime cen_changed = -1.0e9;
    realtime wen_changed = -1.0e9;
    realtime addr_changed = -1.0e9;
    realtime din_changed = -1.0e9;
    bit cen_late, wen_late, addr_late, din_late;

    always @(cen) begin
        cen_changed = $realtime;
        if ($realtime - edge_time < hold_ns) cen_late = 1;
    end
    always @(wen) begin
        wen_changed = $realtime;
        if ($realtime - edge_time < hold_ns) wen_late = 1;
    end
    always @(addr) begin
        addr_changed = $realtime;
        if ($realtime - edge_time < hold_ns) addr_late = 1;
    end
    always @(din) begin
        din_changed = $realtime;
        if ($realtime - edge_time < hold_ns) din_late = 1;
    end

    // one cycle
    logic enabled, writing;
    logic [5:0] address;
    logic [3:0] data;

    always @(posedge clk) begin
        edge_time = $realtime;

        // register the inputs, spoiling each that moved in the window
        cen_late = $realtime - cen_changed < setup_ns;
        wen_late = $realtime - wen_changed < setup_ns;
        addr_late = $realtime - addr_changed < setup_ns;
        din_late = $realtime - din_changed < setup_ns;
        enabled = !cen;
        writing = !wen;
        address = addr;
        data = din;
        #(hold_ns);
        if (cen_late) enabled = 1'bx;
        if (wen_late) writing = 1'bx;
        if (addr_late) address = 6'bxxxxxx;
        if (din_late) data = 4'bxxxx;

        // write, certain or possible
        if (enabled !== 1'b0 && writing !== 1'b0) begin
            if ($isunknown(address))
                foreach (memory[word]) memory[word] = 4'bxxxx;
            else if (enabled === 1'b1 && writing === 1'b1)
                memory[address] = data;
            else
                memory[address] = 4'bxxxx;
        end

        // read, certain or possible
        if (enabled !== 1'b0 && writing !== 1'b1) begin
            if (enabled === 1'b1 && writing === 1'b0 && !$isunknown(address) && read_valid)
                dout <= #(access_ns - hold_ns) memory[address];
            else
                dout <= #(access_ns - hold_ns) 4'bxxxx;
        end
    end

endmodule
