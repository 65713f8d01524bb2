// sram64x4 model event bench

`timescale 1ns/1ps

module model_events;
    logic clk;
    logic cen;
    logic wen;
    logic [5:0] addr;
    logic [3:0] din;
    wire [3:0] dout;
    real standby_ua;

`ifdef ALIAS_BIT
    sram64x4_alias #(.alias_bit(`ALIAS_BIT), .alias_level(`ALIAS_LEVEL)) memory (
        .clk, .cen, .wen, .addr, .din, .dout, .standby_ua);
`else
    sram64x4 memory (.clk, .cen, .wen, .addr, .din, .dout, .standby_ua);
`endif

    always @(dout)
        $display("dout %.4f %b", $realtime, dout);

    // apply the events
    // Each line is TIME_NS PIN VALUE, with VALUE a decimal number or x, in
    // time order. The last line is TIME_NS end.
    initial begin
        string path;
        string pin;
        string value;
        string line;
        int file;
        int fields;
        int line_number;
        real time_ns;

        if (!$value$plusargs("events=%s", path))
            $fatal(1, "model_events: give +events=PATH");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "model_events: cannot open '%s'", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            fields = $sscanf(line, "%f %s %s", time_ns, pin, value);
            if (fields < 2 || (pin != "end" && fields != 3))
                $fatal(1, "model_events: %s line %0d: expected 'TIME PIN VALUE', got '%s'", path, line_number, line);
            if (time_ns < $realtime)
                $fatal(1, "model_events: %s line %0d: time %.3f ns goes back", path, line_number, time_ns);
            #(time_ns - $realtime);
            if (pin == "clk")
                clk = level(value, path, line_number);
            else if (pin == "cen")
                cen = level(value, path, line_number);
            else if (pin == "wen")
                wen = level(value, path, line_number);
            else if (pin == "addr")
                addr = level(value, path, line_number);
            else if (pin == "din")
                din = level(value, path, line_number);
            else if (pin == "end") begin
                $display("standby_ua %g", standby_ua);
                $display("end %.4f", $realtime);
                $finish;
            end else
                $fatal(1, "model_events: %s line %0d: unknown pin '%s'", path, line_number, pin);
        end
        $fatal(1, "model_events: %s has no end line", path);
    end

    function automatic logic [5:0] level(string value, string path, int line_number);
        if (value == "x")
            return 6'bxxxxxx;
        for (int position = 0; position < value.len(); position++)
            if (value[position] < "0" || value[position] > "9")
                $fatal(1, "model_events: %s line %0d: '%s' is neither a number nor x", path, line_number, value);
        return value.atoi();
    endfunction
endmodule
