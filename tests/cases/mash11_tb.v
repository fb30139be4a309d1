// Testbench of mash11: input pairs from +inputs=FILE, one line of outputs per pair

`timescale 1ns / 1ps

module mash11_tb;
    reg        clk = 1'b0;
    reg        rst = 1'b1;
    reg  [7:0] x0 = 8'd0;
    reg  [7:0] x1 = 8'd0;
    wire [5:0] y0;
    wire [5:0] y1;
    wire [14:0] therm;

    mash11 dut (.clk(clk), .rst(rst), .x0(x0), .x1(x1), .y0(y0), .y1(y1), .therm(therm));

    always #5 clk = ~clk;

    reg [8*1024-1:0] path;
    reg [8*256-1:0]  line;
    reg [8*256-1:0]  extra;
    reg [7:0]        first;
    integer          file, status, number, pairs, sample0, sample1;
    reg signed [5:0] code0, code1;
    reg [14:0]       therm_high;

    initial begin
        if (!$value$plusargs("inputs=%s", path))
            $fatal(1, "no input file (+inputs=FILE)");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open input file %0s", path);

        // reset over two rising edges, then the first pair half a phase after a falling edge
        repeat (2) @(posedge clk);
        @(negedge clk);
        #2.5;

        // one pair a line as "x0 x1" in decimal, # starts a comment line
        number = 0;
        pairs = 0;
        while ($fgets(line, file)) begin
            number = number + 1;
            if ($sscanf(line, " %c", first) == 1 && first != "#") begin
                status = $sscanf(line, "%d %d %s", sample0, sample1, extra);
                if (status != 2 || ^{sample0, sample1} === 1'bx
                        || sample0 < 0 || sample0 > 255 || sample1 < 0 || sample1 > 255)
                    $fatal(1, "%0s line %0d is not a pair of 8-bit values", path, number);

                rst = 1'b0;
                x0 = sample0;
                x1 = sample1;

                @(posedge clk);
                #2.5;
                code0 = y0;
                code1 = y1;
                therm_high = therm;

                // pair, y0, y1, therm while clk is high and while it is low (D15 first)
                @(negedge clk);
                #2.5;
                $display("%0d %0d %0d %b %b", pairs, code0, code1, therm_high, therm);
                pairs = pairs + 1;
            end
        end
        $fclose(file);
        if (pairs == 0)
            $fatal(1, "%0s holds no input pairs", path);
        $display("done %0d", pairs);
        $finish;
    end
endmodule
